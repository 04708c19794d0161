# Chopper layout

# Shared drawing primitives
source [file join [file dirname [info script]] primitives.tcl]

load chopper -silent
tech unlock *
snap internal

# Device rows
# Each row holds two identical strips of two switches sharing a middle
# contact, so every switch sees the same surroundings. The clock phases are
# mirrored about the centre (phib phi | phi phib) and the pmos row carries
# the opposite phase above each nmos.
set width 2.0
set gate 0.15
set sd 0.47
set strip [expr {3 * $sd + 2 * $gate}]
set gap 0.8
set ny0 0.0
set py0 3.5
set columns {}
set gates {}
foreach x0 [list 0.0 [expr {$strip + $gap}]] {
    foreach k {0 1 2} {
        lappend columns [expr {$x0 + $k * ($sd + $gate) + $sd / 2.0}]
    }
    foreach k {0 1} {
        lappend gates [expr {$x0 + $sd + $k * ($sd + $gate)}]
    }
    rect ndiff $x0 $ny0 [expr {$x0 + $strip}] [expr {$ny0 + $width}]
    rect pdiff $x0 $py0 [expr {$x0 + $strip}] [expr {$py0 + $width}]
}
set right [expr {2 * $strip + $gap}]

# Gates, contacted below the nmos row and above the pmos row
# Bus order from the rows outwards: near bus then far bus.
set nphase {phib phi phi phib}
set pphase {phi phib phib phi}
set nbus(phi) -0.95
set nbus(phib) -1.45
set pbus(phib) [expr {$py0 + $width + 0.95}]
set pbus(phi) [expr {$py0 + $width + 1.45}]
foreach g $gates n $nphase p $pphase {
    set g2 [expr {$g + $gate}]
    set gc [expr {$g + $gate / 2.0}]
    rect poly $g [expr {$ny0 - 0.13}] $g2 [expr {$ny0 + $width + 0.13}]
    rect poly $g [expr {$py0 - 0.13}] $g2 [expr {$py0 + $width + 0.13}]
    rect poly [expr {$gc - 0.165}] [expr {$ny0 - 0.52}] [expr {$gc + 0.165}] [expr {$ny0 - 0.13}]
    rect polycont [expr {$gc - 0.085}] [expr {$ny0 - 0.43}] [expr {$gc + 0.085}] [expr {$ny0 - 0.26}]
    rect li [expr {$gc - 0.085}] [expr {$nbus($n) + 0.03}] [expr {$gc + 0.085}] [expr {$ny0 - 0.18}]
    rect viali [expr {$gc - 0.085}] [expr {$nbus($n) + 0.03}] [expr {$gc + 0.085}] [expr {$nbus($n) + 0.2}]
    set top [expr {$py0 + $width}]
    rect poly [expr {$gc - 0.165}] [expr {$top + 0.13}] [expr {$gc + 0.165}] [expr {$top + 0.52}]
    rect polycont [expr {$gc - 0.085}] [expr {$top + 0.26}] [expr {$gc + 0.085}] [expr {$top + 0.43}]
    rect li [expr {$gc - 0.085}] [expr {$top + 0.18}] [expr {$gc + 0.085}] [expr {$pbus($p) + 0.2}]
    rect viali [expr {$gc - 0.085}] [expr {$pbus($p) + 0.03}] [expr {$gc + 0.085}] [expr {$pbus($p) + 0.2}]
}

# Source and drain contacts, strapped from nmos to pmos in metal1
foreach x $columns {
    rect ndiffc [expr {$x - 0.085}] [expr {$ny0 + 0.12}] [expr {$x + 0.085}] [expr {$ny0 + $width - 0.12}]
    rect pdiffc [expr {$x - 0.085}] [expr {$py0 + 0.12}] [expr {$x + 0.085}] [expr {$py0 + $width - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$ny0 + 0.04}] [expr {$x + 0.085}] [expr {$ny0 + $width - 0.04}]
    rect li [expr {$x - 0.085}] [expr {$py0 + 0.04}] [expr {$x + 0.085}] [expr {$py0 + $width - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$ny0 + 0.12}] [expr {$x + 0.085}] [expr {$ny0 + $width - 0.12}]
    rect viali [expr {$x - 0.085}] [expr {$py0 + 0.12}] [expr {$x + 0.085}] [expr {$py0 + $width - 0.12}]
    rect metal1 [expr {$x - 0.115}] [expr {$ny0 + 0.06}] [expr {$x + 0.115}] [expr {$py0 + $width - 0.06}]
}

# Outer columns joined in metal2 across the centre
# Columns run bn ap bp | bn an bp.
set track(bn) 2.35
set track(bp) 2.85
foreach net {bn bp} pair {{0 3} {2 5}} {
    set xa [lindex $columns [lindex $pair 0]]
    set xb [lindex $columns [lindex $pair 1]]
    rect metal2 [expr {$xa - 0.16}] $track($net) [expr {$xb + 0.16}] [expr {$track($net) + 0.3}]
    foreach x [list $xa $xb] {
        via $x [expr {$track($net) + 0.15}]
    }
}

# Clock buses, each phase joined from bottom to top at one side
set left -0.9
set rightbus [expr {$right + 0.9}]
foreach net {phi phib} {
    rect metal1 [expr {$left - 0.3}] $nbus($net) [expr {$rightbus + 0.3}] [expr {$nbus($net) + 0.23}]
    rect metal1 [expr {$left - 0.3}] $pbus($net) [expr {$rightbus + 0.3}] [expr {$pbus($net) + 0.23}]
}
foreach net {phi phib} x [list $left $rightbus] {
    rect metal2 [expr {$x - 0.15}] [expr {$nbus($net) - 0.06}] [expr {$x + 0.15}] [expr {$pbus($net) + 0.23}]
    via $x [expr {$nbus($net) + 0.115}]
    via $x [expr {$pbus($net) + 0.115}]
}

# Substrate tap and vss rail
set tapy [expr {$nbus(phib) - 0.75}]
rect psubdiff [expr {$left - 0.35}] [expr {$tapy - 0.01}] [expr {$rightbus + 0.35}] [expr {$tapy + 0.41}]
rect psubdiffcont [expr {$left - 0.2}] [expr {$tapy + 0.115}] [expr {$rightbus + 0.2}] [expr {$tapy + 0.285}]
rect li [expr {$left - 0.28}] [expr {$tapy + 0.115}] [expr {$rightbus + 0.28}] [expr {$tapy + 0.285}]
rect viali [expr {$left - 0.2}] [expr {$tapy + 0.115}] [expr {$rightbus + 0.2}] [expr {$tapy + 0.285}]
rect metal1 [expr {$left - 0.3}] [expr {$tapy + 0.05}] [expr {$rightbus + 0.3}] [expr {$tapy + 0.35}]

# Well tap and vdd rail
set ntapy [expr {$pbus(phi) + 0.6}]
rect nwell [expr {$left - 0.6}] [expr {$py0 - 0.9}] [expr {$rightbus + 0.6}] [expr {$ntapy + 0.6}]
rect nsubdiff [expr {$left - 0.35}] [expr {$ntapy - 0.01}] [expr {$rightbus + 0.35}] [expr {$ntapy + 0.41}]
rect nsubdiffcont [expr {$left - 0.2}] [expr {$ntapy + 0.115}] [expr {$rightbus + 0.2}] [expr {$ntapy + 0.285}]
rect li [expr {$left - 0.28}] [expr {$ntapy + 0.115}] [expr {$rightbus + 0.28}] [expr {$ntapy + 0.285}]
rect viali [expr {$left - 0.2}] [expr {$ntapy + 0.115}] [expr {$rightbus + 0.2}] [expr {$ntapy + 0.285}]
rect metal1 [expr {$left - 0.3}] [expr {$ntapy + 0.05}] [expr {$rightbus + 0.3}] [expr {$ntapy + 0.35}]

# Ports
set mid [expr {$ny0 + $width + 0.6}]
pin ap metal1 [expr {[lindex $columns 1] - 0.115}] $mid [expr {[lindex $columns 1] + 0.115}] [expr {$mid + 0.3}]
pin an metal1 [expr {[lindex $columns 4] - 0.115}] $mid [expr {[lindex $columns 4] + 0.115}] [expr {$mid + 0.3}]
pin bp metal2 [expr {[lindex $columns 2] - 0.16}] $track(bp) [expr {[lindex $columns 2] + 0.16}] [expr {$track(bp) + 0.3}]
pin bn metal2 [expr {[lindex $columns 0] - 0.16}] $track(bn) [expr {[lindex $columns 0] + 0.16}] [expr {$track(bn) + 0.3}]
pin phi metal1 [expr {$left - 0.3}] $nbus(phi) $left [expr {$nbus(phi) + 0.23}]
pin phib metal1 [expr {$left - 0.3}] $nbus(phib) $left [expr {$nbus(phib) + 0.23}]
pin vdd metal1 [expr {$left - 0.3}] [expr {$ntapy + 0.05}] $left [expr {$ntapy + 0.35}]
pin vss metal1 [expr {$left - 0.3}] [expr {$tapy + 0.05}] $left [expr {$tapy + 0.35}]

# Write
gds write chopper.gds
quit -noprompt
