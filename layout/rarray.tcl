# Gain resistor array layout

# Shared drawing primitives
source [file join [file dirname [info script]] primitives.tcl]

load rarray -silent
tech unlock *
snap internal

# Unit order
# ABBA five times keeps the R1 (A) and R2 (B) centroids together, with a
# dummy (D) at each end. R2 units differ in length by the gain trim, so
# every bar is centred on y = 0.
set order [concat D [lrepeat 5 A B B A] D]
set length(A) 88.83
set length(B) 87.26
set length(D) 88.83
set pitch 0.83
set head 2.16

# Magic counts 0.08 um of each contact head into the resistor length
set overlap 0.08

# Resistor bars with contact heads and metal1 on each head
set top {}
set bottom {}
set index 0
foreach kind $order {
    set x [expr {$index * $pitch}]
    set half [expr {$length($kind) / 2.0 - $overlap}]
    rect ppolyres [expr {$x - 0.175}] [expr {-$half}] [expr {$x + 0.175}] $half
    rect xpolycontact [expr {$x - 0.175}] $half [expr {$x + 0.175}] [expr {$half + $head}]
    rect xpolycontact [expr {$x - 0.175}] [expr {-$half - $head}] [expr {$x + 0.175}] [expr {-$half}]
    rect viali [expr {$x - 0.095}] [expr {$half + 0.085}] [expr {$x + 0.095}] [expr {$half + $head - 0.09}]
    rect viali [expr {$x - 0.095}] [expr {-$half - $head + 0.09}] [expr {$x + 0.095}] [expr {-$half - 0.085}]
    rect metal1 [expr {$x - 0.125}] [expr {$half + 0.025}] [expr {$x + 0.125}] [expr {$half + $head - 0.03}]
    rect metal1 [expr {$x - 0.125}] [expr {-$half - $head + 0.03}] [expr {$x + 0.125}] [expr {-$half - 0.025}]
    incr index
}
set last [expr {[llength $order] - 1}]
set xend [expr {$last * $pitch}]

# Strap heights above and below the bars, clear of the longer units' heads
set longest [expr {max($length(A), $length(B))}]
set strap [expr {$longest / 2.0 + $head - 0.3}]
set bus [expr {$strap + 1.8}]
set ring [expr {$bus + 1.2}]

# R1, every A unit between the r1a bus above and the r1b bus below
rect metal2 [expr {$pitch - 0.13}] [expr {$bus - 0.15}] [expr {($last - 1) * $pitch + 0.13}] [expr {$bus + 0.15}]
rect metal2 [expr {$pitch - 0.13}] [expr {-$bus - 0.15}] [expr {($last - 1) * $pitch + 0.13}] [expr {-$bus + 0.15}]
set index 0
foreach kind $order {
    if {$kind eq "A"} {
        set x [expr {$index * $pitch}]
        set half [expr {$length(A) / 2.0}]
        rect metal1 [expr {$x - 0.125}] $half [expr {$x + 0.125}] $bus
        rect metal1 [expr {$x - 0.125}] [expr {-$bus}] [expr {$x + 0.125}] [expr {-$half}]
        via $x $bus
        via $x [expr {-$bus}]
    }
    incr index
}

# R2, the B units in series, alternating ends
# Links above join units 2-3 of each ABBA run to the next run's first B,
# links below join the two B units of one run.
set units {}
set index 0
foreach kind $order {
    if {$kind eq "B"} { lappend units [expr {$index * $pitch}] }
    incr index
}
# Join each unit head to its strap, which sits above the longer units
set reach [expr {$length(B) / 2.0}]
foreach {xa xb} [lrange $units 1 end-1] {
    rect metal2 [expr {$xa - 0.13}] [expr {$strap - 0.15}] [expr {$xb + 0.13}] [expr {$strap + 0.15}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.125}] $reach [expr {$x + 0.125}] $strap
        via $x $strap
    }
}
foreach {xa xb} $units {
    rect metal2 [expr {$xa - 0.13}] [expr {-$strap - 0.15}] [expr {$xb + 0.13}] [expr {-$strap + 0.15}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.125}] [expr {-$strap}] [expr {$x + 0.125}] [expr {-$reach}]
        via $x [expr {-$strap}]
    }
}

# Substrate ring, tied to both dummies
set left -1.2
set right [expr {$xend + 1.2}]
foreach y [list $ring [expr {-$ring}]] {
    rect psubdiff [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    rect psubdiffcont [expr {$left}] [expr {$y - 0.085}] [expr {$right}] [expr {$y + 0.085}]
    rect li [expr {$left - 0.08}] [expr {$y - 0.085}] [expr {$right + 0.08}] [expr {$y + 0.085}]
    rect viali [expr {$left}] [expr {$y - 0.085}] [expr {$right}] [expr {$y + 0.085}]
    rect metal1 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
}
foreach x [list $left $right] {
    rect psubdiff [expr {$x - 0.2}] [expr {-$ring - 0.2}] [expr {$x + 0.2}] [expr {$ring + 0.2}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {-$ring + 0.3}] [expr {$x + 0.085}] [expr {$ring - 0.3}]
    rect li [expr {$x - 0.085}] [expr {-$ring - 0.085}] [expr {$x + 0.085}] [expr {$ring + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {-$ring + 0.3}] [expr {$x + 0.085}] [expr {$ring - 0.3}]
    rect metal1 [expr {$x - 0.15}] [expr {-$ring - 0.15}] [expr {$x + 0.15}] [expr {$ring + 0.15}]
}
foreach x [list 0 $xend] {
    set half [expr {$length(D) / 2.0}]
    rect metal1 [expr {$x - 0.125}] $half [expr {$x + 0.125}] $ring
    rect metal1 [expr {$x - 0.125}] [expr {-$ring}] [expr {$x + 0.125}] [expr {-$half}]
}

# Ports
set first [lindex $units 0]
set final [lindex $units end]
set centre [lindex $units 4]
set half [expr {$length(B) / 2.0}]
pin r1a metal2 [expr {$pitch - 0.13}] [expr {$bus - 0.15}] [expr {$pitch + 0.13}] [expr {$bus + 0.15}]
pin r1b metal2 [expr {$pitch - 0.13}] [expr {-$bus - 0.15}] [expr {$pitch + 0.13}] [expr {-$bus + 0.15}]
pin r2a metal1 [expr {$first - 0.125}] [expr {$half + 0.5}] [expr {$first + 0.125}] [expr {$half + 1.0}]
pin r2b metal1 [expr {$final - 0.125}] [expr {$half + 0.5}] [expr {$final + 0.125}] [expr {$half + 1.0}]
pin r2c metal2 [expr {$centre - 0.13}] [expr {-$strap - 0.15}] [expr {$centre + 0.13}] [expr {-$strap + 0.15}]
pin vss metal1 [expr {$left - 0.15}] -0.5 [expr {$left + 0.15}] 0.5

# Write
gds write rarray.gds
quit -noprompt
