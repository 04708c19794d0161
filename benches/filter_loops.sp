filter_loops: stability of the translator and holding loops, choppers held

* The filter is wired here from its leaf cells exactly as in spice/filter.sp,
* with a Tian probe (series voltage source, shunt current source) in each loop.
.include spice/cfia.sp

* Supplies, bias and held choppers
vsup vdd 0 {vdd}
vpd pd 0 0
vphi phi 0 {vdd}
vphib phib 0 0
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd 0 bias

* Thermopile and amplifier
vcm cm 0 0.3
rsp cm inp 40k
rsn cm inn 40k
xamp inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd 0 cfia

* Reference and hold
vvref vr 0 0.35
rvref vr vref 100
vhold hold 0 0

* gm4 with each holding amplifier's output apart from its pass gate
.subckt gm4_open v1 v2 v3 v4 out vcref ibias vdd vss ha ga hb gb
xcore v1 v2 v3 v4 out vcref ibias da db ga gb vbc vcm vdd vss gm4core
xha vcref da ha ibias vbc vcm vdd vss vdsbuf
xhb vcref db hb ibias vbc vcm vdd vss vdsbuf
.ends gm4_open

* Filter as spice/filter.sp wires it, the translator output brought out as y
xrfp np outp 0 sky130_fd_pr__res_high_po_0p35 L=17940
xrfn nn outn 0 sky130_fd_pr__res_high_po_0p35 L=17940
xcfd np nn sky130_fd_pr__cap_mim_m3_1 W=12.65 L=12.65
xcfp np 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
xcfn nn 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
xshift p vref nn np y ib_gm1 vdd 0 dda
xgm1 p out vdd vdd a vcref ib_gm1 vdd 0 ha1 ga1 hb1 gb1 gm4_open
xgm2 a out a out out vcref ib_gm2 vdd 0 ha2 ga2 hb2 gb2 gm4_open
xc1a a 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1b a 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1c a 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1d a 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1e a 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1f a 0 sky130_fd_pr__cap_mim_m3_1 W=48.5 L=50
xc2a out 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2b out 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2c out 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2d out 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2e out 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2f out 0 sky130_fd_pr__cap_mim_m3_1 W=28.3 L=50
xhn1 a hold vref 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp1 a holdb vref vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn2 out hold vref 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2 out holdb vref vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi2 holdb hold 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwa a 0 10f
cwout out 0 10f
cload out 0 5p

* Start the operating point search with the filter at the reference
.nodeset v(p)=0.35 v(a)=0.35 v(out)=0.35

* Probes: translator, then holding loops a and b of gm4 number 1 and 2
vps p y dc 0 ac 0
ips 0 p dc 0 ac 0
vp1a ga1 ha1 dc 0 ac 0
ip1a 0 ga1 dc 0 ac 0
vp1b gb1 hb1 dc 0 ac 0
ip1b 0 gb1 dc 0 ac 0
vp2a ga2 ha2 dc 0 ac 0
ip2a 0 ga2 dc 0 ac 0
vp2b gb2 hb2 dc 0 ac 0
ip2b 0 gb2 dc 0 ac 0

.control
set num_threads=1

* Sweep each probe with voltage then current injection
alter @vps[acmag]=1
ac dec 20 10 100meg
alter @vps[acmag]=0
alter @ips[acmag]=1
ac dec 20 10 100meg
alter @ips[acmag]=0
alter @vp1a[acmag]=1
ac dec 20 10 100meg
alter @vp1a[acmag]=0
alter @ip1a[acmag]=1
ac dec 20 10 100meg
alter @ip1a[acmag]=0
alter @vp1b[acmag]=1
ac dec 20 10 100meg
alter @vp1b[acmag]=0
alter @ip1b[acmag]=1
ac dec 20 10 100meg
alter @ip1b[acmag]=0
alter @vp2a[acmag]=1
ac dec 20 10 100meg
alter @vp2a[acmag]=0
alter @ip2a[acmag]=1
ac dec 20 10 100meg
alter @ip2a[acmag]=0
alter @vp2b[acmag]=1
ac dec 20 10 100meg
alter @vp2b[acmag]=0
alter @ip2b[acmag]=1
ac dec 20 10 100meg
alter @ip2b[acmag]=0

* Combine both injections (Tian, Middlebrook form)
let tv = -ac1.v(y)/ac1.v(p)
let ti = ac2.i(vps)/(1 - ac2.i(vps))
let t_shift = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(ha1)/ac3.v(ga1)
let ti = ac4.i(vp1a)/(1 - ac4.i(vp1a))
let t_hold1a = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(hb1)/ac5.v(gb1)
let ti = ac6.i(vp1b)/(1 - ac6.i(vp1b))
let t_hold1b = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(ha2)/ac7.v(ga2)
let ti = ac8.i(vp2a)/(1 - ac8.i(vp2a))
let t_hold2a = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac9.v(hb2)/ac9.v(gb2)
let ti = ac10.i(vp2b)/(1 - ac10.i(vp2b))
let t_hold2b = (tv*ti - 1)/(tv + ti + 2)

* Gain and phase of each loop
setplot ac10
let frequency_hz = real(frequency)
let points = length(frequency_hz)
foreach loop shift hold1a hold1b hold2a hold2b
  let loop_db = db(t_$loop)
  let loop_ph = 180 + 180/pi*cph(t_$loop)
  meas ac loopgain_{$loop}_db find loop_db at=10
  let index = 1
  let worst_pm = 1000
  let worst_fu = 0
  while index < points
    let below = loop_db[index-1]
    let above = loop_db[index]
    if below*above le 0
      if below ne above
        let share = below/(below - above)
        let crossing_ph = loop_ph[index-1] + share*(loop_ph[index] - loop_ph[index-1])
        if crossing_ph lt worst_pm
          let worst_pm = crossing_ph
          let worst_fu = frequency_hz[index-1]*(frequency_hz[index]/frequency_hz[index-1])^share
        end
      end
    end
    let index = index + 1
  end
  if worst_fu gt 0
    let pm_{$loop}_deg = worst_pm
    let fu_{$loop}_hz = worst_fu
  end
end
print fu_shift_hz pm_shift_deg

* Report the holding loop with the smallest margin
let pm_hold_deg = pm_hold1a_deg
let fu_hold_hz = fu_hold1a_hz
if pm_hold1b_deg < pm_hold_deg
  let pm_hold_deg = pm_hold1b_deg
  let fu_hold_hz = fu_hold1b_hz
end
if pm_hold2a_deg < pm_hold_deg
  let pm_hold_deg = pm_hold2a_deg
  let fu_hold_hz = fu_hold2a_hz
end
if pm_hold2b_deg < pm_hold_deg
  let pm_hold_deg = pm_hold2b_deg
  let fu_hold_hz = fu_hold2b_hz
end
print fu_hold_hz pm_hold_deg
print pm_hold1a_deg pm_hold1b_deg pm_hold2a_deg pm_hold2b_deg
.endc
.end
