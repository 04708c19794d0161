# Feedback buffer layout

# Shared drawing primitives
source [file join [file dirname [info script]] primitives.tcl]

load buffer_fb -silent
tech unlock *
snap internal

# Cell outline and vss rails
# The b half mirrors the a half about x = 0, except the input pairs and
# their loads, whose b pair is the a pair shifted. A linear gradient then
# moves both followers' offsets alike, and it cancels in their difference.
# The rows above the Miller capacitors are placed from the top rail.
set edge 27.6
set capside 15.65
set capbottom 29.9
set captop [expr {$capbottom + $capside}]
set yrail [expr {$captop + 0.6}]
set vssrails [list 0.25 19.1 28.5 $yrail]
foreach y $vssrails {
    rail psubdiff psubdiffcont [expr {-$edge}] $edge $y
}
foreach x [list [expr {-$edge + 0.15}] [expr {$edge - 0.15}]] {
    rect metal1 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] [expr {$yrail + 0.25}]
}

# Sink and bias block, L = 8 um fingers of W = 1 um with a common gate
# Rows from the bottom: bias BAAB and ABBA (A = MB0, B = MB1), then sinks
# ABBA, BAAB, ABBA (A = MSA, B = MSB). The lists give each row's strip nets
# from left to right.
set rows {
    {1.45 {pbias vss ibias vss pbias}}
    {3.45 {ibias vss pbias vss ibias}}
    {6.15 {sinka vss sinkb vss sinka}}
    {8.15 {sinkb vss sinka vss sinkb}}
    {10.15 {sinka vss sinkb vss sinka}}
}
set up(1.45) 2.95
set down(1.45) 1.0
set up(3.45) 4.95
set down(3.45) 2.95
set up(6.15) 7.65
set down(6.15) 5.65
set up(8.15) 9.65
set down(8.15) 7.65
set up(10.15) 11.65
set down(10.15) 9.65
set x0 -16.725
set dummyx [list -25.575 16.995]
foreach row $rows {
    lassign $row y nets
    lassign [fingers ndiff nfet ndiffc $x0 $y 1.0 8.0 4] strips gates
    foreach x $strips net $nets k {0 1 2 3 4} {
        if {$net eq "vss"} { continue }
        if {$k == 2} {
            strap $x [expr {$y + 0.06}] $down($y)
        } else {
            strap $x [expr {$y + 0.94}] $up($y)
        }
    }
    foreach xd $dummyx {
        fingers ndiff nfet ndiffc $xd $y 1.0 8.0 1
    }
}

# Continuous gate stripes through the five rows
set top [expr {10.15 + 1.0 + 0.13}]
foreach x [concat $gates [list -21.285 21.285]] {
    rect poly [expr {$x - 4.0}] 1.32 [expr {$x + 4.0}] $top
}
foreach x $gates {
    gate $x 1.45 0 -1
    rect metal1 [expr {$x - 0.145}] 0.855 [expr {$x + 0.65}] 1.145
    via [expr {$x + 0.5}] 1.0
}

# Vss strips and dummy gates down to the bottom rail
foreach x [list -8.29 8.29 -25.43 -17.14 17.14 25.43] {
    rect metal1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] 11.09
}
foreach x {-21.285 21.285} {
    gate $x 1.45 0 -1
    rect metal1 [expr {$x - 0.145}] 0.4 [expr {$x + 0.145}] 1.0
}

# Sink and bias tracks
track 1.0 -16.71 16.71
track 2.95 -16.58 16.58
track 4.95 -16.58 16.58
track 5.65 0 14.5
track 7.65 -16.58 16.58
track 9.65 -16.58 16.58
track 11.65 -16.58 16.58
track 12.35 13.0 14.5
trunk -14.5 1.0 4.95
trunk -14.5 7.65 11.65
trunk 14.5 5.65 12.35
trunk 14.5 9.65 12.35

# Cascodes and their bias diode, rotated, with one vcasc gate bar
# Each column from the bottom: sinka, vcasc gate, ra (MCA) and rcasc,
# vcasc gate, vcasc (MB4).
set yl 12.9
rect poly -16.13 13.19 16.13 15.19
foreach {x1 x2} {-16 -12 -1 1 12 16} {
    rect ndiff $x1 $yl $x2 15.48
    rect nfetlvt $x1 13.19 $x2 15.19
    hstrip ndiffc $x1 $x2 13.045
    hstrip ndiffc $x1 $x2 15.335
}
strap -13.0 13.045 11.65
strap 13.0 13.045 12.35

# Tie the diode's gate bar to its drain
rect polycont 1.415 14.105 1.585 14.275
rect li 1.415 14.025 1.585 15.42
rect li 0.8 15.25 1.585 15.42

# Pass devices, rotated, W = 20 um
# Each from the bottom: ra strip, gatea gate, xp strip.
foreach side {a b} sign {-1 1} {
    set xin [expr {4.0 * $sign}]
    set xout [expr {24.0 * $sign}]
    set x1 [expr {min($xin, $xout)}]
    set x2 [expr {max($xin, $xout)}]
    rect poly [expr {$x1 - 0.13}] 16.04 [expr {$x2 + 0.13}] 18.04
    rect ndiff $x1 15.75 $x2 18.33
    rect nfetlvt $x1 16.04 $x2 18.04
    hstrip ndiffc $x1 $x2 15.895
    hstrip ndiffc $x1 $x2 18.185
    set pass($side) [gate $xout 17.04 $sign 0]

    # Join the pass source to the cascode drain
    set c1 [expr {min(12.1 * $sign, 15.9 * $sign)}]
    set c2 [expr {max(12.1 * $sign, 15.9 * $sign)}]
    rect metal1 $c1 15.22 $c2 16.01
}

# Bias trunks from the diode
via -0.6 13.045
rect metal2 -0.73 13.045 -0.47 13.6
via 0.6 15.335
rect metal2 0.47 15.335 0.73 15.9

# Gate trunks from the pass devices to the second stages
foreach side {a b} sign {-1 1} {
    lassign $pass($side) px py
    via $px $py
    track $py $px [expr {25.0 * $sign}]
}

# Resistor bank, bars of L = 44.415 um (RZ) and 44.675 um (RCS)
# Bottom to top: dummy, RCS4 to RCS1, RZA1, RZA2, RZB2, RZB1, dummy.
# Each resistor is split into bars in series, which LVS merges back. Every
# extra bar adds one contact resistance of about 0.6 kOhm in simulation.
# Magic counts 0.08 um of each contact head into the resistor length.
set head 2.16
set overlap 0.08
set bars {D RCS4 RCS3 RCS2 RCS1 RZA1 RZA2 RZB2 RZB1 D}
set length(D) 44.415
set length(RZA1) 44.415
set length(RZA2) 44.415
set length(RZB1) 44.415
set length(RZB2) 44.415
set length(RCS1) 44.675
set length(RCS2) 44.675
set length(RCS3) 44.675
set length(RCS4) 44.675
set index 0
foreach bar $bars {
    set y [expr {20.0 + 0.83 * $index}]
    set barY($index) $y
    set half [expr {$length($bar) / 2.0 - $overlap}]
    rect ppolyres [expr {-$half}] [expr {$y - 0.175}] $half [expr {$y + 0.175}]
    rect xpolycontact $half [expr {$y - 0.175}] [expr {$half + $head}] [expr {$y + 0.175}]
    rect xpolycontact [expr {-$half - $head}] [expr {$y - 0.175}] [expr {-$half}] [expr {$y + 0.175}]
    rect viali [expr {$half + 0.085}] [expr {$y - 0.095}] [expr {$half + $head - 0.09}] [expr {$y + 0.095}]
    rect viali [expr {-$half - $head + 0.09}] [expr {$y - 0.095}] [expr {-$half - 0.085}] [expr {$y + 0.095}]
    rect metal1 [expr {$half + 0.025}] [expr {$y - 0.125}] [expr {$half + $head - 0.03}] [expr {$y + 0.125}]
    rect metal1 [expr {-$half - $head + 0.03}] [expr {$y - 0.125}] [expr {-$half - 0.025}] [expr {$y + 0.125}]
    set headL($index) [expr {-$half - $head / 2.0}]
    set headR($index) [expr {$half + $head / 2.0}]
    incr index
}

# Series links between head pairs, and the dummies to the rails
proc link {side i j} {
    global barY headL headR
    set x [expr {$side eq "left" ? $headL($i) : $headR($i)}]
    rect metal1 [expr {$x - 1.0}] [expr {$barY($i) - 0.125}] [expr {$x + 1.0}] [expr {$barY($j) + 0.125}]
}
link left 0 1
link right 1 2
link left 2 3
link right 3 4
link right 5 6
link left 7 8
foreach x [list $headL(0) $headR(0)] {
    rect metal1 [expr {$x - 1.0}] 19.35 [expr {$x + 1.0}] 20.0
}
foreach x [list $headL(9) $headR(9)] {
    rect metal1 [expr {$x - 1.0}] $barY(9) [expr {$x + 1.0}] 28.25
}

# Cascode bias resistor to its diode
track $barY(4) -0.6 -23.2
via -23.2 $barY(4)
trunk -0.6 13.6 $barY(4)

# Miller capacitors, 15.65 um square, top plate gatea on metal4
# The inner edges stay 1.5 um from the pbias trunk, because capm.11 asks
# 1.34 um from the capacitor to unrelated metal3.
set ymid [expr {($capbottom + $captop) / 2.0}]
foreach side {a b} sign {-1 1} {
    set x1 [expr {min(4.3 * $sign, (4.3 + $capside) * $sign)}]
    set x2 [expr {max(4.3 * $sign, (4.3 + $capside) * $sign)}]
    rect metal3 [expr {$x1 - 0.14}] [expr {$capbottom - 0.14}] [expr {$x2 + 0.14}] [expr {$captop + 0.14}]
    rect mimcap $x1 $capbottom $x2 $captop
    rect mimcapcontact [expr {$x1 + 0.2}] [expr {$capbottom + 0.2}] [expr {$x2 - 0.2}] [expr {$captop - 0.2}]
    rect metal4 [expr {$x1 + 0.15}] [expr {$capbottom + 0.15}] [expr {$x2 - 0.15}] [expr {$captop - 0.15}]
    set xg [expr {25.0 * $sign}]
    rect metal4 [expr {min($xg, $x1)}] [expr {$ymid - 0.15}] [expr {max($xg, $x2)}] [expr {$ymid + 0.15}]
    via3 $xg $ymid

    # Bottom plate to the zero resistor
    set xz [expr {22.6 * $sign}]
    set xd [expr {23.8 * $sign}]
    set ir [expr {$side eq "a" ? 6 : 7}]
    set id [expr {$side eq "a" ? 5 : 8}]
    via $xz $barY($ir)
    via2 $xz $barY($ir)
    rect metal3 [expr {$xz - 0.2}] $barY($ir) [expr {$xz + 0.2}] 30.7
    rect metal3 [expr {min($xz, $x1)}] 30.3 [expr {max($xz, $x2)}] 30.7
    via $xd $barY($id)
    via2 $xd $barY($id)
}

# Second stages and loads, L = 4 um, W = 2 um
# MDA in four fingers, the a loads, the b loads (shifted), then the mirror
# of MDA. Drains and gates go up to three tracks, sources down to the rail.
set yn [expr {$yrail + 1.1}]
set wn 2.0
set ynt [expr {$yn + $wn}]
set t1 [expr {$yn + 3.1}]
set t2 [expr {$yn + 3.8}]
set t3 [expr {$yn + 4.5}]
lassign [fingers ndiff nfet ndiffc -27.09 $yn $wn 4.0 4] s g
set svss [list [lindex $s 0] [lindex $s 2] [lindex $s 4]]
set sgatea [list [lindex $s 1] [lindex $s 3]]
set gdrivea $g
lassign [fingers ndiff nfet ndiffc 9.64 $yn $wn 4.0 4] s g
lappend svss [lindex $s 0] [lindex $s 2] [lindex $s 4]
set sgateb [list [lindex $s 1] [lindex $s 3]]
set gdriveb $g
lassign [fingers ndiff nfet ndiffc -9.37 $yn $wn 4.0 2] s g
lassign $s smirrora svss5 sdrivea
set gloada $g
lassign [fingers ndiff nfet ndiffc 0.5 $yn $wn 4.0 2] s g
lassign $s smirrorb svss6 sdriveb
set gloadb $g
foreach x [concat $svss [list $svss5 $svss6]] {
    rect metal1 [expr {$x - 0.115}] $yrail [expr {$x + 0.115}] [expr {$yn + 0.1}]
}
foreach x [concat $gloada $gloadb] {
    gate $x $ynt 0 1
    strap $x [expr {$ynt + 0.45}] $t2
}
foreach x [concat $gdrivea $gdriveb] {
    gate $x $ynt 0 1
    strap $x [expr {$ynt + 0.45}] $t1
}
foreach x [concat $sgatea $sgateb] {
    strap $x [expr {$ynt - 0.06}] $t3
}
strap $smirrora [expr {$ynt - 0.06}] $t2
strap $smirrorb [expr {$ynt - 0.06}] $t2
strap $sdrivea [expr {$ynt - 0.06}] $t1
strap $sdriveb [expr {$ynt - 0.06}] $t1

# Input pairs in their own wells, each pair between two dummies
# Each pair's strips are mirror, tail and drive, its gates k and in. The
# dummies tie to the tail.
set yi [expr {$yrail + 6.9}]
set wi 0.5
set yit [expr {$yi + $wi}]
set ytap [expr {$yi + 1.7}]
foreach side {a b} shift {0 12.2} {
    set xw [expr {-11.565 + $shift}]
    rect nwell $xw [expr {$yi - 0.4}] [expr {$xw + 10.93}] [expr {$yi + 2.2}]
    rail nsubdiff nsubdiffcont [expr {$xw + 0.25}] [expr {$xw + 10.68}] $ytap
    foreach xd [list [expr {$xw + 0.18}] [expr {$xw + 8.17}]] {
        lassign [fingers pdiff pfetlvt pdiffc $xd $yi $wi 2.0 1] s g
        foreach x $s {
            rect metal1 [expr {$x - 0.115}] [expr {$yi + 0.06}] [expr {$x + 0.115}] $ytap
        }
        gate [lindex $g 0] $yit 0 1
        rect metal1 [expr {[lindex $g 0] - 0.145}] [expr {$yit + 0.45}] [expr {[lindex $g 0] + 0.145}] $ytap
    }
    lassign [fingers pdiff pfetlvt pdiffc [expr {$xw + 3.03}] $yi $wi 2.0 2] s g
    set pair($side) $s
    set ingate($side) $g
    lassign $s xm xt xd
    strap $xm [expr {$yi + 0.06}] $t2
    strap $xd [expr {$yi + 0.06}] $t1
    rect metal1 [expr {$xt - 0.115}] [expr {$yi + 0.06}] [expr {$xt + 0.115}] $ytap
    foreach x $g {
        gate $x $yit 0 1
    }
}

# Drive, mirror and gate tracks
track $t1 [lindex $gdrivea 0] $sdrivea
track $t1 [lindex $pair(b) 2] [lindex $gdriveb end]
track $t2 $smirrora [lindex $gloada 1]
track $t2 $smirrorb [lindex $gloadb 1]
track $t3 -25.0 [lindex $sgatea end]
track $t3 [lindex $sgateb 0] 25.0

# Load and tail devices, L = 2 um, W = 8 um fingers, common gate pbias
# A dummy, MFA (four fingers) and MB2, a dummy, the tails ABBA (A = MTA,
# B = MTB), a dummy, MB3 and MFB (four fingers), a dummy. Drains go down,
# sources and dummy gates up to vdd.
set yp [expr {$yrail + 12.5}]
set wp 8.0
set ypt [expr {$yp + $wp}]
set ygate [expr {$ypt + 0.45}]
set yvdd [expr {$yp + 9.2}]
rect nwell -23.88 [expr {$yp - 2.1}] 23.88 [expr {$yvdd + 0.55}]
rail nsubdiff nsubdiffcont -23.68 23.68 $yvdd
lassign [fingers pdiff pfet pdiffc -20.315 $yp $wp 2.0 5] s g
lassign $s pvdd0 pgatea0 pvdd1 pgatea1 pvdd2 ppbias
set pgates $g
lassign [fingers pdiff pfet pdiffc 8.575 $yp $wp 2.0 5] s g
lassign $s pvcasc pvdd3 pgateb0 pvdd4 pgateb1 pvdd5
set pgates [concat $pgates $g]
lassign [fingers pdiff pfet pdiffc -4.725 $yp $wp 2.0 4] s g
lassign $s ptaila1 pvdd6 ptailb pvdd7 ptaila2
set pgates [concat $pgates $g]
set pvdd [list $pvdd0 $pvdd1 $pvdd2 $pvdd3 $pvdd4 $pvdd5 $pvdd6 $pvdd7]
foreach xd {-7.575 4.995 -23.165 20.585} {
    lassign [fingers pdiff pfet pdiffc $xd $yp $wp 2.0 1] s g
    set pvdd [concat $pvdd $s]
    gate [lindex $g 0] $ypt 0 1
    rect metal1 [expr {[lindex $g 0] - 0.145}] $ygate [expr {[lindex $g 0] + 0.145}] $yvdd
}
foreach x $pvdd {
    rect metal1 [expr {$x - 0.115}] [expr {$yp + 0.06}] [expr {$x + 0.115}] $yvdd
}
foreach x $pgates {
    gate $x $ypt 0 1
    via $x $ygate
}
track $ygate [tcl::mathfunc::min {*}$pgates] [tcl::mathfunc::max {*}$pgates]
strap $ppbias [expr {$ypt - 0.06}] $ygate

# Tail tracks, tail a straight down to its well tap
set ta [expr {$yp - 1.4}]
set tb [expr {$yp - 2.1}]
set tc [expr {$yp - 2.8}]
rect metal1 [expr {$ptaila1 - 0.115}] $ytap [expr {$ptaila1 + 0.115}] [expr {$yp + 0.06}]
via $ptaila1 $ta
strap $ptaila2 [expr {$yp + 0.06}] $ta
track $ta $ptaila1 $ptaila2
strap $ptailb [expr {$yp + 0.06}] $tb
track $tb $ptailb 2.0
strap 2.0 $ytap $tb

# Second-stage loads and cascode bias down the trunks
foreach x [list $pgatea0 $pgatea1 $pgateb0 $pgateb1] {
    strap $x [expr {$yp + 0.06}] $tb
}
track $tb -25.0 $pgatea1
track $tb $pgateb0 25.0
strap $pvcasc [expr {$yp + 0.06}] $tc
track $tc 0.6 $pvcasc

# Trunks
trunk -2.6 2.95 $ygate
trunk 0.6 15.9 $tc
foreach side {a b} sign {-1 1} {
    set xg [expr {25.0 * $sign}]
    set xd [expr {23.8 * $sign}]
    set id [expr {$side eq "a" ? 5 : 8}]
    lassign $pass($side) px py
    trunk $xg $py $tb
    via2 $xg $t3
    trunk $xd $barY($id) $t1
}

# Ports
pin vdd metal1 -16.0 [expr {$yvdd - 0.25}] -15.5 [expr {$yvdd + 0.25}]
pin vss metal1 -26.0 0.0 -25.5 0.5
pin ibias metal2 -16.84 0.85 -16.3 1.15
pin ra metal1 -15.9 15.22 -12.1 16.01
pin rb metal1 12.1 15.22 15.9 16.01
pin xp metal1 -20.0 18.07 -8.0 18.3
pin xn metal1 8.0 18.07 20.0 18.3
foreach side {a b} k {ka kb} in {inp inn} {
    lassign $ingate($side) xk xi
    pin $k metal1 [expr {$xk - 0.145}] [expr {$yit + 0.305}] [expr {$xk + 0.145}] [expr {$yit + 0.595}]
    pin $in metal1 [expr {$xi - 0.145}] [expr {$yit + 0.305}] [expr {$xi + 0.145}] [expr {$yit + 0.595}]
}

# Write
gds write buffer_fb.gds
quit -noprompt
