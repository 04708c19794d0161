CFIA loop stability, choppers held

* The amplifier is wired here from its leaf cells exactly as in spice/cfia.sp, with a
* Tian probe (series voltage source, shunt current source) at one point of each loop.

* Supplies, clocks and bias
vsup vdd 0 {vdd}
vphi phi 0 {vdd}
vphib phib 0 0
vpd pd 0 0
iin vdd ib_in 1u
ifb vdd ib_fb 1u
ifc vdd ib_fc 1u
icm vdd ib_cm 1u

* Thermopile
vcm tn 0 0.3
rsp tn inp 40k
rsn tn inn 40k

* Amplifier with probes
xmodin inp inn bip bin phi phib vdd 0 chopper
xbufin bip bin r1a r1b kia r1b xp xn ib_in vdd 0 buffer_in
xmodfb outp outn fbp fbn phi phib vdd 0 chopper
xbuffb hbp hbn r2a r2b kfa r2b xn xp ib_fb vdd 0 buffer_fb
xres r1a r1b r2a r2c r2b 0 rarray
xdemod xp xn sn sp phi phib vdd 0 chopper
xsink mp mn np nn phi phib vdd 0 chopper
xout xp xn sp sn mp mn np nn outp outn vcmfb ib_fc vdd 0 fcascode
xcm sensecm vcmfb pd ib_cm vdd 0 cmfb

* Filter input estimate
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* Probes: input buffer, feedback buffer, current feedback (differential), common mode
vbi kia r1a dc 0 ac 0
ibi 0 kia dc 0 ac 0
vbf kfa r2a dc 0 ac 0
ibf 0 kfa dc 0 ac 0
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
.subckt gm4_open v1 v2 v3 v4 out vcref ibias vdd vss ha ga hb gb
xcore v1 v2 v3 v4 out vcref ibias da db ga gb vbc vcm vdd vss gm4core
xha vcref da ha ibias vbc vcm vdd vss vdsbuf
xhb vcref db hb ibias vbc vcm vdd vss vdsbuf
.ends gm4_open

* Filter bias, unused outputs on diodes
xfbias pd fib_in fib_fb fib_fc fib_cm ib_gm1 ib_gm2 vcref vdd 0 bias
xfdin fib_in fib_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfdfb fib_fb fib_fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfdfc fib_fc fib_fc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfdcm fib_cm fib_cm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Filter drive through the CFIA output impedance, vref, hold low
vfsp fsp 0 0.4
vfsn fsn 0 0.4
rfsp fsp finp 1meg
rfsn fsn finn 1meg
vfvref fvr 0 0.35
rfvref fvr fvref 1k
vfhold fhold 0 0

* Filter as spice/filter.sp wires it
xgm1 finp finn fvref fout fa vcref ib_gm1 vdd 0 ha1 ga1 hb1 gb1 gm4_open
xgm2 fa fout fa fout fout vcref ib_gm2 vdd 0 ha2 ga2 hb2 gb2 gm4_open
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

* Probes: drain holding loops a and b of gm4 number 1 and 2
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
alter @vbi[acmag]=1
ac dec 20 10 1g
alter @vbi[acmag]=0
alter @ibi[acmag]=1
ac dec 20 10 1g
alter @ibi[acmag]=0
alter lop=1e9
alter lon=1e9
alter cop=1
alter con=1
alter @vbf[acmag]=1
ac dec 20 10 1g
alter @vbf[acmag]=0
alter @ibf[acmag]=1
ac dec 20 10 1g
alter @ibf[acmag]=0
alter lop=1p
alter lon=1p
alter cop=1e-18
alter con=1e-18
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
let tv = -ac1.v(r1a)/ac1.v(kia)
let ti = ac2.i(vbi)/(1 - ac2.i(vbi))
let t_bufin = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(r2a)/ac3.v(kfa)
let ti = ac4.i(vbf)/(1 - ac4.i(vbf))
let t_buffb = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac5.v(fbp) - ac5.v(fbn))/(ac5.v(gbp) - ac5.v(gbn))
let idiff = (ac6.i(vlp) - ac6.i(vln))/2
let ti = idiff/(1 - idiff)
let t_cfia = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(r2c)/ac7.v(sensecm)
let ti = ac8.i(vcmp)/(1 - ac8.i(vcmp))
let t_cmfb = (tv*ti - 1)/(tv + ti + 2)

* Gain and phase of each loop
setplot ac8
let db_buffer_in = db(t_bufin)
let ph_buffer_in = 180 + 180/pi*cph(t_bufin)
let db_buffer_fb = db(t_buffb)
let ph_buffer_fb = 180 + 180/pi*cph(t_buffb)
let db_cfia = db(t_cfia)
let ph_cfia = 180 + 180/pi*cph(t_cfia)
let db_cmfb = db(t_cmfb)
let ph_cmfb = 180 + 180/pi*cph(t_cmfb)
meas ac loopgain_buffer_in_db find db_buffer_in at=10
meas ac loopgain_buffer_fb_db find db_buffer_fb at=10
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

* Combine the holding-loop injections
let tv = -ac9.v(ha1)/ac9.v(ga1)
let ti = ac10.i(vp1a)/(1 - ac10.i(vp1a))
let t_hold1a = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac11.v(hb1)/ac11.v(gb1)
let ti = ac12.i(vp1b)/(1 - ac12.i(vp1b))
let t_hold1b = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac13.v(ha2)/ac13.v(ga2)
let ti = ac14.i(vp2a)/(1 - ac14.i(vp2a))
let t_hold2a = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac15.v(hb2)/ac15.v(gb2)
let ti = ac16.i(vp2b)/(1 - ac16.i(vp2b))
let t_hold2b = (tv*ti - 1)/(tv + ti + 2)

* Gain and phase of each holding loop
setplot ac16
let db_hold1a = db(t_hold1a)
let ph_hold1a = 180 + 180/pi*cph(t_hold1a)
let db_hold1b = db(t_hold1b)
let ph_hold1b = 180 + 180/pi*cph(t_hold1b)
let db_hold2a = db(t_hold2a)
let ph_hold2a = 180 + 180/pi*cph(t_hold2a)
let db_hold2b = db(t_hold2b)
let ph_hold2b = 180 + 180/pi*cph(t_hold2b)
meas ac loopgain_hold1a_db find db_hold1a at=10
meas ac loopgain_hold1b_db find db_hold1b at=10
meas ac loopgain_hold2a_db find db_hold2a at=10
meas ac loopgain_hold2b_db find db_hold2b at=10

* Take the worst margin over every unity crossing of each loop
* A loop may cross 0 dB more than once, and the last crossing can be the one
* that oscillates. A loop that never crosses leaves its figures unset, so the
* run fails instead of passing.
let db_buffer_in = ac8.db_buffer_in
let ph_buffer_in = ac8.ph_buffer_in
let db_buffer_fb = ac8.db_buffer_fb
let ph_buffer_fb = ac8.ph_buffer_fb
let db_cfia = ac8.db_cfia
let ph_cfia = ac8.ph_cfia
let db_cmfb = ac8.db_cmfb
let ph_cmfb = ac8.ph_cmfb
let frequency_hz = real(frequency)
let points = length(frequency_hz)
foreach loop buffer_in buffer_fb cfia cmfb hold1a hold1b hold2a hold2b
  let loop_db = db_$loop
  let loop_ph = ph_$loop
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
print fu_buffer_in_hz pm_buffer_in_deg fu_buffer_fb_hz pm_buffer_fb_deg
print fu_cfia_hz pm_cfia_deg fu_cmfb_hz pm_cmfb_deg

* Report the holding loop with the smallest margin
let pm_vdsbuf_deg = pm_hold1a_deg
let fu_vdsbuf_hz = fu_hold1a_hz
let loopgain_vdsbuf_db = loopgain_hold1a_db
if pm_hold1b_deg < pm_vdsbuf_deg
  let pm_vdsbuf_deg = pm_hold1b_deg
  let fu_vdsbuf_hz = fu_hold1b_hz
  let loopgain_vdsbuf_db = loopgain_hold1b_db
end
if pm_hold2a_deg < pm_vdsbuf_deg
  let pm_vdsbuf_deg = pm_hold2a_deg
  let fu_vdsbuf_hz = fu_hold2a_hz
  let loopgain_vdsbuf_db = loopgain_hold2a_db
end
if pm_hold2b_deg < pm_vdsbuf_deg
  let pm_vdsbuf_deg = pm_hold2b_deg
  let fu_vdsbuf_hz = fu_hold2b_hz
  let loopgain_vdsbuf_db = loopgain_hold2b_db
end
print fu_vdsbuf_hz pm_vdsbuf_deg loopgain_vdsbuf_db
.endc
.end
