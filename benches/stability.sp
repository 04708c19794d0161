CFIA loop stability, choppers held

* The channel is wired here from its leaf cells in the order of spice/channel.sp,
* with a Tian probe (series voltage source, shunt current source) at one point of
* each loop. Keep that order: a mismatch sample then draws the same devices as the
* same seed in cfia_tran, so an outlier there can be rerun here.

.include spice/clkgen.sp

* Supplies and power-down
vsup vdd 0 {vdd}
vpd pd 0 0

* Bias
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd 0 bias

* Chop clock held in power-down, which parks phi low and phib high
vclk clk 0 0
vclockpd clockpd 0 {vdd}
xclock clk clockpd phi phib vdd 0 clkgen

* Thermopile
vcm tn 0 0.3
rsp tn inp 40k
rsn tn inn 40k

* Amplifier with probes
xmodin inp inn bip bin phi phib vdd 0 chopper
xbufin bip bin r1a r1b kia kib xp xn ib_in vdd 0 buffer_in
xmodfb outp outn fbp fbn phi phib vdd 0 chopper
xbuffb hbp hbn r2a r2b kfa kfb xn xp ib_fb vdd 0 buffer_fb
xres r1a r1b r2a r2c r2b 0 rarray
xdemod xp xn sn sp phi phib vdd 0 chopper
xsink mp mn np nn phi phib vdd 0 chopper
xout xp xn sp sn mp mn np nn outp outn vcmfb ib_fc vdd 0 fcascode
xcm sensecm vcmfb pd ib_cm vdd 0 cmfb

* Probes: both halves of each buffer, current feedback (differential), common mode
* Each buffer is probed on both halves at once, in antiphase and in phase. The two
* modes differ, because R1 loads the input buffer's followers only in antiphase.
vbia kia r1a dc 0 ac 0
ibia 0 kia dc 0 ac 0
vbib kib r1b dc 0 ac 0
ibib 0 kib dc 0 ac 0
vbfa kfa r2a dc 0 ac 0
ibfa 0 kfa dc 0 ac 0
vbfb kfb r2b dc 0 ac 0
ibfb 0 kfb dc 0 ac 0
* An inductor and a capacitor open the outer loops for AC while a buffer loop is measured
lop hbp gbp 1p
lon hbn gbn 1p
cop hbp 0 1e-18
con hbn 0 1e-18
vlp gbp fbp dc 0 ac 0
vln gbn fbn dc 0 ac 0
ilp 0 gbp dc 0 ac 0
iln 0 gbn dc 0 ac 0
vcmp sensecm r2c dc 0 ac 0
icmp 0 sensecm dc 0 ac 0

* Filter with both gm4 wired from their pieces
* gm4_open is gm4 with each holding amplifier's output (ha, hb) brought out apart from
* its pass gate (ga, gb), so a probe can sit between them.
.subckt gm4_open v1 v2 v3 v4 out vcref ibias vdd vss vtr ha ga hb gb
xcore v1 v2 v3 v4 out vcref ibias da db ga gb vbc vcm vtr vdd vss gm4core
xha vcref da ha ibias vbc vcm vdd vss vdsbuf
xhb vcref db hb ibias vbc vcm vdd vss vdsbuf
.ends gm4_open

* Filter reference, hold low
vfvref fvr 0 0.35
rfvref fvr fvref 100
vfhold fhold 0 0

* Filter as spice/filter.sp wires it, loading the amplifier outputs
* The translator's output is brought out as fy, so a probe can sit between it
* and the node fp that its feedback input and gm4 number 1 share.
xrfp fnp outp 0 sky130_fd_pr__res_high_po_0p35 L=17940
xrfn fnn outn 0 sky130_fd_pr__res_high_po_0p35 L=17940
xcfd fnp fnn sky130_fd_pr__cap_mim_m3_1 W=12.65 L=12.65
xcfp fnp 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
xcfn fnn 0 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07
xshift fp fvref fnn fnp fy ib_gm1 vdd 0 dda
xfrn frx ib_gm1 0 0 sky130_fd_pr__nfet_01v8 W=2.8 L=16 ad=0.81 as=0.81 pd=6.18 ps=6.18
xfrr frx fvref fvtr fvtr sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfrs fvtr frg vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfcr fvtr 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xfcc frx fvtr sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32
xfrc vcref fvtr 0 sky130_fd_pr__res_high_po_0p35 L=136.7
xgm1 fp fout vdd vdd fa vcref ib_gm1 vdd 0 fvtr ha1 ga1 hb1 gb1 gm4_open
xgm2 fa fout fa fout fout vcref ib_gm2 vdd 0 fvtr ha2 ga2 hb2 gb2 gm4_open
xc1a fa 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1b fa 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1c fa 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1d fa 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1e fa 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc1f fa 0 sky130_fd_pr__cap_mim_m3_1 W=48.5 L=50
xc2a fout 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2b fout 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2c fout 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2d fout 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2e fout 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xc2f fout 0 sky130_fd_pr__cap_mim_m3_1 W=28.3 L=50
xhn1 fa fhold fvref 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp1 fa fholdb fvref vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn2 fout fhold fvref 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2 fout fholdb fvref vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi1 fholdb fhold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi2 fholdb fhold 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwfa fa 0 10f
cwfout fout 0 10f
cfload fout 0 5p

* Start the operating point search with the filter at the reference
.nodeset v(fp)=0.35 v(fa)=0.35 v(fout)=0.35

* Probes: translator, source rail, then drain holding loops a and b of gm4 number 1 and 2
* The rail probe sits between the replica's drain frx and the pass gate frg.
vpt fp fy dc 0 ac 0
ipt 0 fp dc 0 ac 0
vpr frg frx dc 0 ac 0
ipr 0 frg dc 0 ac 0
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

* Sweep each buffer in antiphase then in phase, with voltage then current injection
alter @vbia[acmag]=1
alter @vbib[acmag]=1
alter @vbib[acphase]=180
ac dec 20 10 1g
alter @vbia[acmag]=0
alter @vbib[acmag]=0
alter @ibia[acmag]=1
alter @ibib[acmag]=1
alter @ibib[acphase]=180
ac dec 20 10 1g
alter @ibia[acmag]=0
alter @ibib[acmag]=0
alter @vbia[acmag]=1
alter @vbib[acmag]=1
alter @vbib[acphase]=0
ac dec 20 10 1g
alter @vbia[acmag]=0
alter @vbib[acmag]=0
alter @ibia[acmag]=1
alter @ibib[acmag]=1
alter @ibib[acphase]=0
ac dec 20 10 1g
alter @ibia[acmag]=0
alter @ibib[acmag]=0
alter lop=1e9
alter lon=1e9
alter cop=1
alter con=1
alter @vbfa[acmag]=1
alter @vbfb[acmag]=1
alter @vbfb[acphase]=180
ac dec 20 10 1g
alter @vbfa[acmag]=0
alter @vbfb[acmag]=0
alter @ibfa[acmag]=1
alter @ibfb[acmag]=1
alter @ibfb[acphase]=180
ac dec 20 10 1g
alter @ibfa[acmag]=0
alter @ibfb[acmag]=0
alter @vbfa[acmag]=1
alter @vbfb[acmag]=1
alter @vbfb[acphase]=0
ac dec 20 10 1g
alter @vbfa[acmag]=0
alter @vbfb[acmag]=0
alter @ibfa[acmag]=1
alter @ibfb[acmag]=1
alter @ibfb[acphase]=0
ac dec 20 10 1g
alter @ibfa[acmag]=0
alter @ibfb[acmag]=0
alter lop=1p
alter lon=1p
alter cop=1e-18
alter con=1e-18

* Sweep the outer loops
alter @vlp[acmag]=1
alter @vln[acmag]=1
alter @vln[acphase]=180
ac dec 20 10 1g
alter @vlp[acmag]=0
alter @vln[acmag]=0
alter @ilp[acmag]=1
alter @iln[acmag]=1
alter @iln[acphase]=180
ac dec 20 10 1g
alter @ilp[acmag]=0
alter @iln[acmag]=0
alter @vcmp[acmag]=1
ac dec 20 10 1g
alter @vcmp[acmag]=0
alter @icmp[acmag]=1
ac dec 20 10 1g

* Combine both injections (Tian, Middlebrook form)
let tv = -(ac1.v(r1a) - ac1.v(r1b))/(ac1.v(kia) - ac1.v(kib))
let imode = (ac2.i(vbia) - ac2.i(vbib))/2
let ti = imode/(1 - imode)
let t_buffer_in_dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac3.v(r1a) + ac3.v(r1b))/(ac3.v(kia) + ac3.v(kib))
let imode = (ac4.i(vbia) + ac4.i(vbib))/2
let ti = imode/(1 - imode)
let t_buffer_in_cm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac5.v(r2a) - ac5.v(r2b))/(ac5.v(kfa) - ac5.v(kfb))
let imode = (ac6.i(vbfa) - ac6.i(vbfb))/2
let ti = imode/(1 - imode)
let t_buffer_fb_dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac7.v(r2a) + ac7.v(r2b))/(ac7.v(kfa) + ac7.v(kfb))
let imode = (ac8.i(vbfa) + ac8.i(vbfb))/2
let ti = imode/(1 - imode)
let t_buffer_fb_cm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac9.v(fbp) - ac9.v(fbn))/(ac9.v(gbp) - ac9.v(gbn))
let imode = (ac10.i(vlp) - ac10.i(vln))/2
let ti = imode/(1 - imode)
let t_cfia = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac11.v(r2c)/ac11.v(sensecm)
let ti = ac12.i(vcmp)/(1 - ac12.i(vcmp))
let t_cmfb = (tv*ti - 1)/(tv + ti + 2)

* Gain and phase of each loop
setplot ac12
foreach loop buffer_in_dm buffer_in_cm buffer_fb_dm buffer_fb_cm cfia cmfb
  let db_{$loop} = db(t_{$loop})
  let ph_{$loop} = 180 + 180/pi*cph(t_{$loop})
end
meas ac loopgain_buffer_in_dm_db find db_buffer_in_dm at=10
meas ac loopgain_buffer_in_cm_db find db_buffer_in_cm at=10
meas ac loopgain_buffer_fb_dm_db find db_buffer_fb_dm at=10
meas ac loopgain_buffer_fb_cm_db find db_buffer_fb_cm at=10
meas ac loopgain_cfia_db find db_cfia at=10
meas ac loopgain_cmfb_db find db_cmfb at=10

* Sweep each holding loop with voltage then current injection
alter @icmp[acmag]=0
alter @vp1a[acmag]=1
ac dec 20 10 1g
alter @vp1a[acmag]=0
alter @ip1a[acmag]=1
ac dec 20 10 1g
alter @ip1a[acmag]=0
alter @vp1b[acmag]=1
ac dec 20 10 1g
alter @vp1b[acmag]=0
alter @ip1b[acmag]=1
ac dec 20 10 1g
alter @ip1b[acmag]=0
alter @vp2a[acmag]=1
ac dec 20 10 1g
alter @vp2a[acmag]=0
alter @ip2a[acmag]=1
ac dec 20 10 1g
alter @ip2a[acmag]=0
alter @vp2b[acmag]=1
ac dec 20 10 1g
alter @vp2b[acmag]=0
alter @ip2b[acmag]=1
ac dec 20 10 1g

* Sweep the translator loop
alter @ip2b[acmag]=0
alter @vpt[acmag]=1
ac dec 20 10 1g
alter @vpt[acmag]=0
alter @ipt[acmag]=1
ac dec 20 10 1g

* Sweep the source rail loop
alter @ipt[acmag]=0
alter @vpr[acmag]=1
ac dec 20 10 1g
alter @vpr[acmag]=0
alter @ipr[acmag]=1
ac dec 20 10 1g

* Combine the holding-loop injections
let tv = -ac13.v(ha1)/ac13.v(ga1)
let ti = ac14.i(vp1a)/(1 - ac14.i(vp1a))
let t_hold1a = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac15.v(hb1)/ac15.v(gb1)
let ti = ac16.i(vp1b)/(1 - ac16.i(vp1b))
let t_hold1b = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac17.v(ha2)/ac17.v(ga2)
let ti = ac18.i(vp2a)/(1 - ac18.i(vp2a))
let t_hold2a = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac19.v(hb2)/ac19.v(gb2)
let ti = ac20.i(vp2b)/(1 - ac20.i(vp2b))
let t_hold2b = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac21.v(fy)/ac21.v(fp)
let ti = ac22.i(vpt)/(1 - ac22.i(vpt))
let t_translator = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac23.v(frx)/ac23.v(frg)
let ti = ac24.i(vpr)/(1 - ac24.i(vpr))
let t_rail = (tv*ti - 1)/(tv + ti + 2)

* Gain and phase of each holding loop, the translator and the rail
setplot ac24
let db_hold1a = db(t_hold1a)
let ph_hold1a = 180 + 180/pi*cph(t_hold1a)
let db_hold1b = db(t_hold1b)
let ph_hold1b = 180 + 180/pi*cph(t_hold1b)
let db_hold2a = db(t_hold2a)
let ph_hold2a = 180 + 180/pi*cph(t_hold2a)
let db_hold2b = db(t_hold2b)
let ph_hold2b = 180 + 180/pi*cph(t_hold2b)
let db_translator = db(t_translator)
let ph_translator = 180 + 180/pi*cph(t_translator)
let db_rail = db(t_rail)
let ph_rail = 180 + 180/pi*cph(t_rail)
meas ac loopgain_hold1a_db find db_hold1a at=10
meas ac loopgain_hold1b_db find db_hold1b at=10
meas ac loopgain_hold2a_db find db_hold2a at=10
meas ac loopgain_hold2b_db find db_hold2b at=10
meas ac loopgain_translator_db find db_translator at=10
meas ac loopgain_rail_db find db_rail at=10

* Take the worst margins over every crossing of each loop
* A loop may cross 0 dB more than once, and the last crossing can be the one
* that oscillates. A loop that never crosses leaves its phase margin unset, so
* the run fails instead of passing. The gain margin is the loop's attenuation
* wherever its phase passes -180 degrees (ph at a multiple of 360), and where
* it never does within the sweep, its attenuation at the sweep's end.
foreach loop buffer_in_dm buffer_in_cm buffer_fb_dm buffer_fb_cm cfia cmfb
  let db_{$loop} = ac12.db_{$loop}
  let ph_{$loop} = ac12.ph_{$loop}
end
let frequency_hz = real(frequency)
let points = length(frequency_hz)
foreach loop buffer_in_dm buffer_in_cm buffer_fb_dm buffer_fb_cm cfia cmfb hold1a hold1b hold2a hold2b translator rail
  let loop_db = db_$loop
  let loop_ph = ph_$loop
  let index = 1
  let worst_pm = 1000
  let worst_fu = 0
  let worst_gm = -loop_db[points-1]
  let worst_f180 = frequency_hz[points-1]
  let phase_crossings = 0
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
    let turns_below = floor(loop_ph[index-1]/360)
    let turns_above = floor(loop_ph[index]/360)
    if turns_below ne turns_above
      let level = 360*turns_below
      if turns_above gt turns_below
        let level = 360*turns_above
      end
      let share = (loop_ph[index-1] - level)/(loop_ph[index-1] - loop_ph[index])
      let crossing_gm = -(below + share*(above - below))
      if phase_crossings eq 0
        let worst_gm = crossing_gm
        let worst_f180 = frequency_hz[index-1]*(frequency_hz[index]/frequency_hz[index-1])^share
      end
      if crossing_gm lt worst_gm
        let worst_gm = crossing_gm
        let worst_f180 = frequency_hz[index-1]*(frequency_hz[index]/frequency_hz[index-1])^share
      end
      let phase_crossings = phase_crossings + 1
    end
    let index = index + 1
  end
  if worst_fu gt 0
    let pm_{$loop}_deg = worst_pm
    let fu_{$loop}_hz = worst_fu
  end
  let gm_{$loop}_db = worst_gm
  let f180_{$loop}_hz = worst_f180
end
print fu_buffer_in_dm_hz pm_buffer_in_dm_deg f180_buffer_in_dm_hz gm_buffer_in_dm_db
print fu_buffer_in_cm_hz pm_buffer_in_cm_deg f180_buffer_in_cm_hz gm_buffer_in_cm_db
print fu_buffer_fb_dm_hz pm_buffer_fb_dm_deg f180_buffer_fb_dm_hz gm_buffer_fb_dm_db
print fu_buffer_fb_cm_hz pm_buffer_fb_cm_deg f180_buffer_fb_cm_hz gm_buffer_fb_cm_db
print fu_cfia_hz pm_cfia_deg f180_cfia_hz gm_cfia_db
print fu_cmfb_hz pm_cmfb_deg f180_cmfb_hz gm_cmfb_db

* Report each buffer's smaller margins over its two modes
foreach buffer buffer_in buffer_fb
  let pm_{$buffer}_deg = pm_{$buffer}_dm_deg
  let gm_{$buffer}_db = gm_{$buffer}_dm_db
end
if pm_buffer_in_cm_deg lt pm_buffer_in_deg
  let pm_buffer_in_deg = pm_buffer_in_cm_deg
end
if gm_buffer_in_cm_db lt gm_buffer_in_db
  let gm_buffer_in_db = gm_buffer_in_cm_db
end
if pm_buffer_fb_cm_deg lt pm_buffer_fb_deg
  let pm_buffer_fb_deg = pm_buffer_fb_cm_deg
end
if gm_buffer_fb_cm_db lt gm_buffer_fb_db
  let gm_buffer_fb_db = gm_buffer_fb_cm_db
end
print pm_buffer_in_deg gm_buffer_in_db pm_buffer_fb_deg gm_buffer_fb_db

* Report the holding loops' smallest margins
let pm_vdsbuf_deg = pm_hold1a_deg
let fu_vdsbuf_hz = fu_hold1a_hz
let loopgain_vdsbuf_db = loopgain_hold1a_db
let gm_vdsbuf_db = gm_hold1a_db
let f180_vdsbuf_hz = f180_hold1a_hz
if pm_hold1b_deg lt pm_vdsbuf_deg
  let pm_vdsbuf_deg = pm_hold1b_deg
  let fu_vdsbuf_hz = fu_hold1b_hz
  let loopgain_vdsbuf_db = loopgain_hold1b_db
end
if gm_hold1b_db lt gm_vdsbuf_db
  let gm_vdsbuf_db = gm_hold1b_db
  let f180_vdsbuf_hz = f180_hold1b_hz
end
if pm_hold2a_deg lt pm_vdsbuf_deg
  let pm_vdsbuf_deg = pm_hold2a_deg
  let fu_vdsbuf_hz = fu_hold2a_hz
  let loopgain_vdsbuf_db = loopgain_hold2a_db
end
if gm_hold2a_db lt gm_vdsbuf_db
  let gm_vdsbuf_db = gm_hold2a_db
  let f180_vdsbuf_hz = f180_hold2a_hz
end
if pm_hold2b_deg lt pm_vdsbuf_deg
  let pm_vdsbuf_deg = pm_hold2b_deg
  let fu_vdsbuf_hz = fu_hold2b_hz
  let loopgain_vdsbuf_db = loopgain_hold2b_db
end
if gm_hold2b_db lt gm_vdsbuf_db
  let gm_vdsbuf_db = gm_hold2b_db
  let f180_vdsbuf_hz = f180_hold2b_hz
end
print fu_vdsbuf_hz pm_vdsbuf_deg loopgain_vdsbuf_db f180_vdsbuf_hz gm_vdsbuf_db

* Report the translator loop
print fu_translator_hz pm_translator_deg loopgain_translator_db f180_translator_hz gm_translator_db

* Report the source rail loop
print fu_rail_hz pm_rail_deg loopgain_rail_db f180_rail_hz gm_rail_db
.endc
.end
