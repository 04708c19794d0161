# Input buffer layout

# Device sizes, as in xschem/buffer_in.sch
# The pairs are drawn in pair_rows rows per well, each row ABBA repeated, so
# 2 pair_nf / pair_rows must be a multiple of four.
set pair_w 80.0
set pair_l 2.0
set pair_nf 8
set pair_rows 2
set tail_w 48.0
set tail_nf 6
set diode_w 8.0
set second_load_w 24.0
set load_w 4.0
set load_l 2.0
set second_w 12.0
set second_l 2.0
set pass_w 20.0
set pass_l 1.0
set sink_nf 10
set bias_nf 2
set long_l 8.0
set load_r_l 44.4
set zero_r_l 26.0
set miller 22.0

# Shared drawing primitives
source [file join [file dirname [info script]] primitives.tcl]

# Width of a finger island
proc width {count l} {
    return [expr {($count + 1) * 0.29 + $count * $l}]
}

# Resistor bar from a left end x1, centred on y; returns both head centres
# Magic counts 0.08 um of each contact head into the resistor length.
proc bar {x1 l y} {
    set head 2.16
    set body [expr {$l - 0.16}]
    set xb [expr {$x1 + $head}]
    set xe [expr {$xb + $body}]
    rect ppolyres $xb [expr {$y - 0.175}] $xe [expr {$y + 0.175}]
    foreach {h1 h2} [list $x1 $xb $xe [expr {$xe + $head}]] {
        rect xpolycontact $h1 [expr {$y - 0.175}] $h2 [expr {$y + 0.175}]
        rect viali [expr {$h1 + 0.09}] [expr {$y - 0.095}] [expr {$h2 - 0.09}] [expr {$y + 0.095}]
        rect metal1 [expr {$h1 + 0.03}] [expr {$y - 0.125}] [expr {$h2 - 0.03}] [expr {$y + 0.125}]
    }
    return [list [expr {$x1 + $head / 2.0}] [expr {$xe + $head / 2.0}]]
}

load buffer_in -silent
tech unlock *
snap internal

# Cell outline
# The b half mirrors the a half about x = 0, except the loads, whose b pair
# is the a pair shifted. The input pairs and tails are common-centroid in
# themselves, so their mirror keeps that.
set pair_fw [expr {$pair_w / $pair_nf}]
set pair_row [expr {2 * $pair_nf / $pair_rows}]
if {$pair_row % 4 || 2 * $pair_nf % $pair_rows || $tail_nf % 2 || $sink_nf % 2 || $bias_nf % 2} {
    error "finger counts do not fit the common-centroid patterns"
}
set pair_span [width $pair_row $pair_l]
set well_w [expr {$pair_span + 2 * ([width 1 $pair_l] + 0.27) + 2 * 0.87}]
set edge [expr {max(27.5, 0.635 + $well_w + 1.2)}]
set xgate [expr {$edge - 0.8}]

# Sink and bias block, L = 8 um fingers of W = 1 um with a common gate
# Rows from the bottom: bias BAAB (A = MB0, B = MB1), then sinks ABBA and
# BAAB by turns (A = MSA, B = MSB). Outer strips go up, middle ones down.
set rows {}
for {set k 0} {$k < $bias_nf / 2} {incr k} {
    lappend rows [expr {$k % 2 ? {ibias vss pbias vss ibias} : {pbias vss ibias vss pbias}}]
}
for {set k 0} {$k < $sink_nf / 2} {incr k} {
    lappend rows [expr {$k % 2 ? {rb vss ra vss rb} : {ra vss rb vss ra}}]
}
set y 1.45
set tracks [list [list 1.0 ibias]]
set x0 [expr {-[width 4 $long_l] / 2.0}]
set dummyx [list [expr {$x0 - 0.27 - [width 1 $long_l]}] [expr {-$x0 + 0.27}]]
set count [llength $rows]
for {set k 0} {$k < $count} {incr k} {
    set nets [lindex $rows $k]
    set rowy($k) $y
    lassign [fingers ndiff nfet ndiffc $x0 $y 1.0 $long_l 4] strips gates
    foreach xd $dummyx {
        fingers ndiff nfet ndiffc $xd $y 1.0 $long_l 1
    }
    set upnet [lindex $nets 0]
    set top [expr {$y + 1.0}]
    if {$k + 1 < $count} {
        set downnet [lindex [lindex $rows [expr {$k + 1}]] 2]
    } else {
        set downnet [expr {$upnet eq "ra" ? "rb" : "ra"}]
    }
    set yup [expr {$top + 0.5}]
    lappend tracks [list $yup $upnet]
    if {$downnet eq $upnet} {
        set ydown $yup
        set next [expr {$top + 1.0}]
    } else {
        set ydown [expr {$yup + 0.7}]
        lappend tracks [list $ydown $downnet]
        set next [expr {$top + 1.7}]
    }
    foreach x [list [lindex $strips 0] [lindex $strips 4]] {
        strap $x [expr {$top - 0.06}] $yup
    }
    set middle($k) [lindex $strips 2]
    set above($k) $ydown
    set y $next
}
for {set k 0} {$k < $count} {incr k} {
    set ybelow [expr {$k == 0 ? 1.0 : $above([expr {$k - 1}])}]
    strap $middle($k) [expr {$rowy($k) + 0.06}] $ybelow
}
set ntop [expr {$rowy([expr {$count - 1}]) + 1.0}]
foreach entry [lrange $tracks end-1 end] {
    lassign $entry ty net
    set sink$net $ty
}

# Continuous gate stripes, contacted below the first row
foreach x [concat $gates [list [expr {[lindex $dummyx 0] + 0.29 + $long_l / 2.0}] [expr {[lindex $dummyx 1] + 0.29 + $long_l / 2.0}]]] {
    rect poly [expr {$x - $long_l / 2.0}] 1.32 [expr {$x + $long_l / 2.0}] [expr {$ntop + 0.13}]
}
foreach x $gates {
    gate $x 1.45 0 -1
    rect metal1 [expr {$x - 0.145}] 0.855 [expr {$x + 0.65}] 1.145
    via [expr {$x + 0.5}] 1.0
}
set vssx [list [lindex $strips 1] [lindex $strips 3]]
foreach xd $dummyx {
    set xg [expr {$xd + 0.29 + $long_l / 2.0}]
    lappend vssx [expr {$xd + 0.145}] [expr {$xd + 0.435 + $long_l}]
    gate $xg 1.45 0 -1
    rect metal1 [expr {$xg - 0.145}] 0.4 [expr {$xg + 0.145}] 1.0
}
foreach x $vssx {
    rect metal1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] [expr {$ntop - 0.06}]
}

# Sink and bias tracks, joined by trunks
set xend [lindex $strips 4]
foreach entry [lrange $tracks 0 end-1] {
    lassign $entry ty net
    switch $net {
        ra { track $ty [expr {-$xend}] $xend; lappend trunkra $ty }
        rb { track $ty [expr {-$xend}] $xend; lappend trunkrb $ty }
        pbias { track $ty [expr {-$xend}] $xend; set ypbias $ty }
        ibias { track $ty [expr {-$xend - 0.13}] [expr {$xend + 0.13}] }
    }
}
lassign [lindex $tracks end] ty net
set sign [expr {$net eq "ra" ? -1 : 1}]
track $ty [expr {13.0 * $sign}] [expr {14.5 * $sign}]
lappend trunk$net $ty
trunk -14.5 [lindex $trunkra 0] [lindex $trunkra end]
foreach ty $trunkra { via2 -14.5 $ty }
trunk 14.5 [lindex $trunkrb 0] [lindex $trunkrb end]
foreach ty $trunkrb { via2 14.5 $ty }

# Pass devices, rotated
# Each from the bottom: ra strip, gatea gate, xp strip.
set yl [expr {$sinkrb + 0.55}]
set ygate [expr {$yl + 0.29 + $pass_l / 2.0}]
set ydrain [expr {$yl + 0.29 + $pass_l + 0.145}]
foreach side {a b} sign {-1 1} {
    set x1 [expr {min(4.0 * $sign, (4.0 + $pass_w) * $sign)}]
    set x2 [expr {max(4.0 * $sign, (4.0 + $pass_w) * $sign)}]
    set xout [expr {(4.0 + $pass_w) * $sign}]
    rect poly [expr {$x1 - 0.13}] [expr {$yl + 0.29}] [expr {$x2 + 0.13}] [expr {$yl + 0.29 + $pass_l}]
    rect ndiff $x1 $yl $x2 [expr {$yl + 0.58 + $pass_l}]
    rect nfetlvt $x1 [expr {$yl + 0.29}] $x2 [expr {$yl + 0.29 + $pass_l}]
    hstrip ndiffc $x1 $x2 [expr {$yl + 0.145}]
    hstrip ndiffc $x1 $x2 $ydrain
    lassign [gate $xout $ygate $sign 0] px py
    via $px $py
    track $py $px [expr {$xgate * $sign}]
    set passgate($side) $py
}
strap -13.0 [expr {$yl + 0.145}] $sinkra
strap 13.0 [expr {$yl + 0.145}] $sinkrb

# Vss rails, edges and the Miller capacitors
# Top plate gatea on metal4, bottom plate zeroa on metal3.
set rail1 [expr {$yl + 0.58 + $pass_l + 0.7}]
set mim0 [expr {$rail1 + 1.2}]
set mim1 [expr {$mim0 + $miller}]
set rail2 [expr {$mim1 + 0.9}]
foreach side {a b} sign {-1 1} {
    set x1 [expr {min(3.0 * $sign, (3.0 + $miller) * $sign)}]
    set x2 [expr {max(3.0 * $sign, (3.0 + $miller) * $sign)}]
    rect metal3 [expr {$x1 - 0.14}] [expr {$mim0 - 0.14}] [expr {$x2 + 0.14}] [expr {$mim1 + 0.14}]
    rect mimcap $x1 $mim0 $x2 $mim1
    rect mimcapcontact [expr {$x1 + 0.2}] [expr {$mim0 + 0.2}] [expr {$x2 - 0.2}] [expr {$mim1 - 0.2}]
    rect metal4 [expr {$x1 + 0.15}] [expr {$mim0 + 0.15}] [expr {$x2 - 0.15}] [expr {$mim1 - 0.15}]
    set ym [expr {($mim0 + $mim1) / 2.0}]
    set xg [expr {$xgate * $sign}]
    rect metal4 [expr {min($xg, $x1)}] [expr {$ym - 0.15}] [expr {max($xg, $x2)}] [expr {$ym + 0.15}]
    via3 $xg $ym
}

# Resistor bank
# Bottom to top: dummy, RZA1 beside RZB1, RZA2 beside RZB2, RLA1, RLA2,
# RLB1, RLB2, dummy. The zero resistors are halved to fit beside each other,
# which LVS merges back and which adds one contact resistance of about
# 0.6 kOhm to each in simulation.
set bank0 [expr {$rail2 + 1.1}]
for {set k 0} {$k < 8} {incr k} {
    set bary($k) [expr {$bank0 + 0.83 * $k}]
}
set rail3 [expr {$bary(7) + 1.1}]
foreach y [list 0.25 $rail1 $rail2 $rail3] {
    rail psubdiff psubdiffcont [expr {-$edge}] $edge $y
}
foreach x [list [expr {-$edge + 0.15}] [expr {$edge - 0.15}]] {
    rect metal1 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] [expr {$rail3 + 0.25}]
}
set xleft [expr {-$load_r_l / 2.0 + 0.08 - 2.16}]
foreach k {0 7} {
    lassign [bar $xleft $load_r_l $bary($k)] dl dr
    set ry [expr {$k == 0 ? $rail2 : $rail3}]
    foreach x [list $dl $dr] {
        rect metal1 [expr {$x - 1.0}] [expr {min($ry, $bary($k))}] [expr {$x + 1.0}] [expr {max($ry, $bary($k))}]
    }
}
set zlen [expr {$zero_r_l / 2.0}]
set zspan [expr {$zlen - 0.16 + 2 * 2.16}]
foreach k {1 2} {
    lassign [bar $xleft $zlen $bary($k)] zl($k) zr($k)
    lassign [bar [expr {-$xleft - $zspan}] $zlen $bary($k)] zbl($k) zbr($k)
}
rect metal1 [expr {$zr(1) - 1.0}] [expr {$bary(1) - 0.125}] [expr {$zr(1) + 1.0}] [expr {$bary(2) + 0.125}]
rect metal1 [expr {$zbl(1) - 1.0}] [expr {$bary(1) - 0.125}] [expr {$zbl(1) + 1.0}] [expr {$bary(2) + 0.125}]
foreach k {3 4 5 6} {
    lassign [bar $xleft $load_r_l $bary($k)] hl($k) hr($k)
}
foreach k {3 4} {
    rect metal1 $hr($k) [expr {$bary($k) - 0.125}] [expr {$edge - 0.15}] [expr {$bary($k) + 0.125}]
}
foreach k {5 6} {
    rect metal1 [expr {-$edge + 0.15}] [expr {$bary($k) - 0.125}] $hl($k) [expr {$bary($k) + 0.125}]
}

# Zero resistors to the bottom plates
foreach sign {-1 1} {
    set xz [expr {22.5 * $sign}]
    via $xz $bary(2)
    via2 $xz $bary(2)
    rect metal3 [expr {$xz - 0.2}] $mim1 [expr {$xz + 0.2}] $bary(2)
}

# Loads with their feet, L = 2 um, and the second stages, rotated
# The loads run LA1 LA2 LB1 LB2 with a dummy at each end, every load a
# separate island because no two share a source.
set foot1 [expr {$rail3 + 0.75}]
set foot2 [expr {$foot1 + 0.7}]
set yn [expr {$foot2 + 0.55}]
set ynt [expr {$yn + $load_w}]
set ymirror [expr {$ynt + 1.1}]
set ydrive [expr {$ymirror + 0.7}]
set loadx {-6.265 -3.415 0.165 3.015}
set loadnets {{foota1 mirrora} {foota2 drivea} {footb1 mirrorb} {footb2 driveb}}
foreach x $loadx nets $loadnets {
    lassign [fingers ndiff nfet ndiffc $x $yn $load_w $load_l 1] s g
    lassign $s xs xd
    lassign $nets foot drain
    set footx($foot) $xs
    set drainx($drain) $xd
    set loadgate($drain) [lindex $g 0]
    gate [lindex $g 0] $ynt 0 1
}
foreach xd [list [expr {[lindex $loadx 0] - 0.27 - [width 1 $load_l]}] [expr {[lindex $loadx 3] + [width 1 $load_l] + 0.27}]] {
    lassign [fingers ndiff nfet ndiffc $xd $yn $load_w $load_l 1] s g
    foreach x $s {
        rect metal1 [expr {$x - 0.115}] [expr {$rail3 - 0.2}] [expr {$x + 0.115}] [expr {$yn + 0.1}]
    }
    gate [lindex $g 0] $yn 0 -1
    rect metal1 [expr {[lindex $g 0] - 0.145}] [expr {$rail3 - 0.2}] [expr {[lindex $g 0] + 0.145}] [expr {$yn - 0.45}]
}
foreach foot {foota1 footb1} {
    strap $footx($foot) [expr {$yn + 0.06}] $foot1
}
foreach foot {foota2 footb2} {
    strap $footx($foot) [expr {$yn + 0.06}] $foot2
}
foreach drain {mirrora mirrorb} {
    strap $drainx($drain) [expr {$ynt - 0.06}] $ymirror
}
foreach drain {drivea driveb} {
    strap $drainx($drain) [expr {$ynt - 0.06}] $ydrive
}
foreach drain {mirrora drivea mirrorb driveb} {
    strap $loadgate($drain) [expr {$ynt + 0.45}] $ymirror
}

# Second stages, rotated: vss strip, drive gate, gatea strip from the bottom
foreach side {a b} sign {-1 1} {
    set xin [expr {(23.0 - $second_w) * $sign}]
    set xout [expr {23.0 * $sign}]
    set x1 [expr {min($xin, $xout)}]
    set x2 [expr {max($xin, $xout)}]
    set ys [expr {$yn + 0.145}]
    set yg [expr {$yn + 0.29 + $second_l / 2.0}]
    set yd [expr {$yn + 0.435 + $second_l}]
    rect poly [expr {$x1 - 0.13}] [expr {$yn + 0.29}] [expr {$x2 + 0.13}] [expr {$yn + 0.29 + $second_l}]
    rect ndiff $x1 $yn $x2 [expr {$yn + 0.58 + $second_l}]
    rect nfet $x1 [expr {$yn + 0.29}] $x2 [expr {$yn + 0.29 + $second_l}]
    hstrip ndiffc $x1 $x2 $ys
    hstrip ndiffc $x1 $x2 $yd
    lassign [gate $xin $yg [expr {-$sign}] 0] gx gy
    strap $gx $gy $ydrive
    set xv [expr {17.0 * $sign}]
    rect metal1 [expr {$xv - 0.115}] [expr {$rail3 - 0.2}] [expr {$xv + 0.115}] $ys
    via [expr {22.5 * $sign}] $yd
    track $yd [expr {22.5 * $sign}] [expr {$xgate * $sign}]
    set stagegate($side) $yd
}

# Resistor heads up to the loads and the drive tracks
foreach side {a b} sign {-1 1} {
    set xd [expr {23.9 * $sign}]
    set x1 [expr {23.1 * $sign}]
    set x2 [expr {22.3 * $sign}]
    set k1 [expr {$side eq "a" ? 3 : 5}]
    set k2 [expr {$side eq "a" ? 4 : 6}]
    via $xd $bary(1)
    trunk $xd $bary(1) $ydrive
    via $x1 $bary($k1)
    trunk $x1 $bary($k1) $foot1
    via $x2 $bary($k2)
    trunk $x2 $bary($k2) $foot2
    track $foot1 $x1 $footx(foot${side}1)
    track $foot2 $x2 $footx(foot${side}2)
    track $ydrive $xd $drainx(drive$side)
    track $ymirror $drainx(mirror$side) $loadgate(drive$side)
}

# Input pairs, common-centroid in their own wells
# Each row runs ABBA (A = MIA1 on k, B = MIA2 on in), with its gate stripes
# continuous through the rows and a dummy at each end. A tap ring around
# the well keeps every finger within the latch-up distance.
set yw0 [expr {$ydrive + 0.6}]
set ybtap [expr {$yw0 + 0.45}]
set yr0 [expr {$yw0 + 0.95}]
set pitch [expr {$pair_fw + 0.3}]
set yrt [expr {$yr0 + $pair_rows * $pitch - 0.3}]
set ypc [expr {$yrt + 0.45}]
set yin [expr {$yrt + 1.1}]
set yk [expr {$yin + 0.7}]
set yttap [expr {$yk + 0.8}]
set yw1 [expr {$yttap + 0.4}]
foreach side {a b} sign {-1 1} {
    set xin [expr {0.635 * $sign}]
    set xout [expr {(0.635 + $well_w) * $sign}]
    set w1 [expr {min($xin, $xout)}]
    set w2 [expr {max($xin, $xout)}]
    rect nwell $w1 $yw0 $w2 $yw1
    rail nsubdiff nsubdiffcont [expr {$w1 + 0.1}] [expr {$w2 - 0.1}] $yttap
    rect nsubdiff [expr {$w1 + 0.2}] [expr {$ybtap - 0.2}] [expr {$w2 - 0.2}] [expr {$ybtap + 0.2}]
    rect nsubdiffcont [expr {$w1 + 0.4}] [expr {$ybtap - 0.085}] [expr {$w2 - 0.4}] [expr {$ybtap + 0.085}]
    rect li [expr {$w1 + 0.2}] [expr {$ybtap - 0.085}] [expr {$w2 - 0.2}] [expr {$ybtap + 0.085}]
    foreach xc [list [expr {$w1 + 0.4}] [expr {$w2 - 0.4}]] {
        rect nsubdiff [expr {$xc - 0.2}] [expr {$ybtap - 0.2}] [expr {$xc + 0.2}] $yttap
        rect nsubdiffcont [expr {$xc - 0.085}] [expr {$ybtap + 0.3}] [expr {$xc + 0.085}] [expr {$yttap - 0.3}]
        rect li [expr {$xc - 0.085}] [expr {$ybtap - 0.085}] [expr {$xc + 0.085}] $yttap
    }

    # Rows, dummies and stripes from the well's left edge
    set xd1 [expr {$w1 + 0.87}]
    set xm [expr {$xd1 + [width 1 $pair_l] + 0.27}]
    set xd2 [expr {$xm + $pair_span + 0.27}]
    for {set r 0} {$r < $pair_rows} {incr r} {
        set yr [expr {$yr0 + $r * $pitch}]
        lassign [fingers pdiff pfet pdiffc $xm $yr $pair_fw $pair_l $pair_row] strips gates
        lassign [fingers pdiff pfet pdiffc $xd1 $yr $pair_fw $pair_l 1] dstrips1 dgates1
        lassign [fingers pdiff pfet pdiffc $xd2 $yr $pair_fw $pair_l 1] dstrips2 dgates2
    }
    set tails [concat $dstrips1 $dstrips2]
    foreach x [concat $gates $dgates1 $dgates2] {
        rect poly [expr {$x - $pair_l / 2.0}] [expr {$yr0 - 0.13}] [expr {$x + $pair_l / 2.0}] [expr {$yrt + 0.13}]
    }
    foreach x [concat $dgates1 $dgates2] {
        gate $x $yrt 0 1
        rect metal1 [expr {$x - 0.145}] $ypc [expr {$x + 0.145}] $yttap
    }
    set i 0
    foreach x $strips {
        switch [expr {$i % 4}] {
            0 { strap $x [expr {$yrt - 0.06}] $ymirror; lappend mirrorx($side) $x }
            2 { strap $x [expr {$yrt - 0.06}] $ydrive; lappend drivex($side) $x }
            default { lappend tails $x }
        }
        incr i
    }
    foreach x $tails {
        rect metal1 [expr {$x - 0.115}] [expr {$ybtap - 0.15}] [expr {$x + 0.115}] $yttap
        rect viali [expr {$x - 0.085}] [expr {$ybtap - 0.085}] [expr {$x + 0.085}] [expr {$ybtap + 0.085}]
    }
    set i 0
    foreach x $gates {
        gate $x $yrt 0 1
        if {$i % 4 == 0 || $i % 4 == 3} {
            strap $x $ypc $yk
        } else {
            strap $x $ypc $yin
        }
        incr i
    }
    track $yk [lindex $gates 0] [lindex $gates end]
    track $yin [lindex $gates 1] [lindex $gates end-1]
    set kpin($side) [lindex $gates 0]
    set inpin($side) [lindex $gates 1]
    set xs [concat $mirrorx($side) $drainx(mirror$side) $loadgate(mirror$side) $loadgate(drive$side)]
    track $ymirror [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    set xs [concat $drivex($side) $drainx(drive$side) [expr {23.9 * $sign}]]
    track $ydrive [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Tails ABBA (A = MTA, B = MTB) and the bias diode, W = 8 um, with the
# second-stage loads of W = 24 um at the ends, common gate pbias
set ygt [expr {$yw1 + 0.5}]
set yta [expr {$ygt + 0.7}]
set ytb [expr {$yta + 0.7}]
set ypb [expr {$ytb + 0.7}]
set yp [expr {$ypb + 0.45}]
set tail_fw [expr {$tail_w / $tail_nf}]
set ypt [expr {$yp + $tail_fw}]
set ymid [expr {$ypt + 1.2}]
set yvdd [expr {$yp + $second_load_w + 0.6}]
set tailspan [width [expr {2 * $tail_nf}] 2.0]
set xt [expr {-$tailspan / 2.0}]
set xb [expr {$xt - 0.27 - [width 1 2.0]}]
set xd1 [expr {$xb - 0.27 - [width 1 2.0]}]
set xf [expr {$xd1 - 0.27 - [width 1 2.0]}]
set pwell [expr {-$xf + 0.4}]
rect nwell [expr {-$pwell}] [expr {$yw1 + 1.3}] $pwell [expr {$yvdd + 0.45}]
rail nsubdiff nsubdiffcont [expr {-$pwell + 0.2}] [expr {$pwell - 0.2}] $yvdd
rect nsubdiff [expr {$xd1 + 0.05}] [expr {$ymid - 0.2}] [expr {-$xd1 - 0.05}] [expr {$ymid + 0.2}]
rect nsubdiffcont [expr {$xd1 + 0.25}] [expr {$ymid - 0.085}] [expr {-$xd1 - 0.25}] [expr {$ymid + 0.085}]
rect li [expr {$xd1 + 0.17}] [expr {$ymid - 0.085}] [expr {-$xd1 - 0.17}] [expr {$ymid + 0.085}]
rect viali [expr {$xd1 + 0.25}] [expr {$ymid - 0.085}] [expr {-$xd1 - 0.25}] [expr {$ymid + 0.085}]
rect metal1 [expr {$xf + [width 1 2.0] - 0.26}] [expr {$ymid - 0.25}] [expr {-$xf - [width 1 2.0] + 0.26}] [expr {$ymid + 0.25}]

lassign [fingers pdiff pfet pdiffc $xt $yp $tail_fw 2.0 [expr {2 * $tail_nf}]] s g
set pgates $g
set vddx {}
set i 0
foreach x $s {
    switch [expr {$i % 4}] {
        0 { strap $x [expr {$yp + 0.06}] $yta; lappend tailax $x }
        2 { strap $x [expr {$yp + 0.06}] $ytb; lappend tailbx $x }
        default { lappend vddx $x }
    }
    incr i
}
lassign [fingers pdiff pfet pdiffc $xb $yp $diode_w 2.0 1] s g
lassign $s xpbias xvdd
lappend vddx $xvdd
set pgates [concat $pgates $g]
strap $xpbias [expr {$ypt - 0.06}] [expr {$ypt + 0.45}]
foreach xd [list $xd1 [expr {-$xb - [width 1 2.0]}] [expr {-$xd1 - [width 1 2.0]}]] {
    lassign [fingers pdiff pfet pdiffc $xd $yp $tail_fw 2.0 1] s g
    set vddx [concat $vddx $s]
    gate [lindex $g 0] $ypt 0 1
    rect metal1 [expr {[lindex $g 0] - 0.145}] [expr {$ypt + 0.45}] [expr {[lindex $g 0] + 0.145}] $ymid
}
foreach x $vddx {
    rect metal1 [expr {$x - 0.115}] [expr {$yp + 0.06}] [expr {$x + 0.115}] $ymid
}
foreach x $pgates {
    gate $x $ypt 0 1
    via $x [expr {$ypt + 0.45}]
}
track [expr {$ypt + 0.45}] $xpbias [lindex $pgates [expr {2 * $tail_nf - 1}]]

# Second-stage loads, one finger each, gate contacted below
foreach side {a b} sign {-1 1} {
    set x1 [expr {$sign < 0 ? $xf : -$xf - [width 1 2.0]}]
    lassign [fingers pdiff pfet pdiffc $x1 $yp $second_load_w 2.0 1] s g
    set xg [lindex $g 0]
    set xo [expr {$sign < 0 ? [lindex $s 0] : [lindex $s 1]}]
    set xv [expr {$sign < 0 ? [lindex $s 1] : [lindex $s 0]}]
    rect metal1 [expr {$xv - 0.115}] $ymid [expr {$xv + 0.115}] $yvdd
    gate $xg $yp 0 -1
    via $xg $ypb
    strap $xo [expr {$yp + 0.06}] $ygt
    track $ygt $xo [expr {$xgate * $sign}]
    set loadgate_x($side) $xg
}
track $ypb $loadgate_x(a) $loadgate_x(b)

# Tail tracks down to the well taps
track $yta [lindex $tailax 0] [lindex $tailax end]
track $ytb [lindex $tailbx 0] [lindex $tailbx end]
rect metal1 [expr {[lindex $tailax 1] - 0.115}] $yttap [expr {[lindex $tailax 1] + 0.115}] $yta
rect metal1 [expr {[lindex $tailbx end] - 0.115}] $yttap [expr {[lindex $tailbx end] + 0.115}] $ytb

# Trunks
trunk 0 $ypbias [expr {$ypt + 0.45}]
via2 0 $ypb
foreach side {a b} sign {-1 1} {
    trunk [expr {$xgate * $sign}] $passgate($side) $ygt
    via2 [expr {$xgate * $sign}] $stagegate($side)
}

# Ports
pin vdd metal1 -2.0 [expr {$yvdd - 0.25}] 2.0 [expr {$yvdd + 0.25}]
pin vss metal1 [expr {-$edge + 0.3}] 0.0 [expr {-$edge + 0.8}] 0.5
pin ibias metal2 [expr {-$xend - 0.26}] 0.85 [expr {-$xend + 0.3}] 1.15
pin ra metal1 -20.0 [expr {$yl + 0.03}] -8.0 [expr {$yl + 0.26}]
pin rb metal1 8.0 [expr {$yl + 0.03}] 20.0 [expr {$yl + 0.26}]
pin xp metal1 -20.0 [expr {$ydrain - 0.115}] -8.0 [expr {$ydrain + 0.115}]
pin xn metal1 8.0 [expr {$ydrain - 0.115}] 20.0 [expr {$ydrain + 0.115}]
foreach side {a b} k {ka kb} in {inp inn} {
    pin $k metal2 [expr {$kpin($side) - 0.13}] [expr {$yk - 0.15}] [expr {$kpin($side) + 0.13}] [expr {$yk + 0.15}]
    pin $in metal2 [expr {$inpin($side) - 0.13}] [expr {$yin - 0.15}] [expr {$inpin($side) + 0.13}] [expr {$yin + 0.15}]
}

# Write
gds write buffer_in.gds
quit -noprompt
