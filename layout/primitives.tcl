# Layout drawing primitives

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 with its metal pads, centred at x y
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 with its metal pads, centred at x y
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Via3 with its metal pads, centred at x y
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Metal2 track and metal3 trunk
proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.15}]
}
proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.25}]
    via2 $x $y1
    via2 $x $y2
}

# Metal1 strap from y1 to a via at y2
proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via $x $y2
}

# Contact down a vertical source or drain strip
proc strip {contact x y1 y2} {
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.06}] [expr {$x + 0.115}] [expr {$y2 - 0.06}]
}

# Contact along a horizontal strip of a rotated device
proc hstrip {contact x1 x2 y} {
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y - 0.115}] [expr {$x2 - 0.06}] [expr {$y + 0.115}]
}

# Poly contact 0.45 um beyond a diffusion edge, dx dy pointing away from it
proc gate {x y dx dy} {
    set cx [expr {$x + 0.45 * $dx}]
    set cy [expr {$y + 0.45 * $dy}]
    if {$dx == 0} {
        rect poly [expr {$x - 0.185}] [expr {min($y, $y + 0.71 * $dy)}] [expr {$x + 0.185}] [expr {max($y, $y + 0.71 * $dy)}]
    } else {
        rect poly [expr {min($x, $x + 0.71 * $dx)}] [expr {$y - 0.185}] [expr {max($x, $x + 0.71 * $dx)}] [expr {$y + 0.185}]
    }
    rect polycont [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect li [expr {$cx - 0.085}] [expr {$cy - 0.17}] [expr {$cx + 0.085}] [expr {$cy + 0.17}]
    rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect metal1 [expr {$cx - 0.145}] [expr {$cy - 0.145}] [expr {$cx + 0.145}] [expr {$cy + 0.145}]
    return [list $cx $cy]
}

# Finger island along x with vertical gates
# Strips and gates alternate from x0; returns the strip and gate centres.
proc fingers {diff fet contact x0 y0 w l count} {
    set sd 0.29
    set x1 [expr {$x0 + ($count + 1) * $sd + $count * $l}]
    rect $diff $x0 $y0 $x1 [expr {$y0 + $w}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $count} {incr i} {
        set xa [expr {$x0 + $i * ($sd + $l)}]
        lappend strips [expr {$xa + $sd / 2.0}]
        strip $contact [expr {$xa + $sd / 2.0}] $y0 [expr {$y0 + $w}]
        if {$i < $count} {
            set ga [expr {$xa + $sd}]
            rect $fet $ga $y0 [expr {$ga + $l}] [expr {$y0 + $w}]
            rect poly $ga [expr {$y0 - 0.13}] [expr {$ga + $l}] $y0
            rect poly $ga [expr {$y0 + $w}] [expr {$ga + $l}] [expr {$y0 + $w + 0.13}]
            lappend gates [expr {$ga + $l / 2.0}]
        }
    }
    return [list $strips $gates]
}

# Substrate or well tap rail with its metal1
proc rail {diff cont x1 x2 y} {
    rect $diff [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.22}] [expr {$y - 0.085}] [expr {$x2 - 0.22}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
