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

* Unity crossing and margin of each loop
setplot ac8
let db_bufin = db(t_bufin)
let ph_bufin = 180 + 180/pi*cph(t_bufin)
let db_buffb = db(t_buffb)
let ph_buffb = 180 + 180/pi*cph(t_buffb)
let db_cfia = db(t_cfia)
let ph_cfia = 180 + 180/pi*cph(t_cfia)
let db_cmfb = db(t_cmfb)
let ph_cmfb = 180 + 180/pi*cph(t_cmfb)
meas ac fu_buffer_in_hz when db_bufin=0
meas ac pm_buffer_in_deg find ph_bufin at=fu_buffer_in_hz
meas ac loopgain_buffer_in_db find db_bufin at=10
meas ac fu_buffer_fb_hz when db_buffb=0
meas ac pm_buffer_fb_deg find ph_buffb at=fu_buffer_fb_hz
meas ac loopgain_buffer_fb_db find db_buffb at=10
meas ac fu_cfia_hz when db_cfia=0
meas ac pm_cfia_deg find ph_cfia at=fu_cfia_hz
meas ac loopgain_cfia_db find db_cfia at=10
meas ac fu_cmfb_hz when db_cmfb=0
meas ac pm_cmfb_deg find ph_cmfb at=fu_cmfb_hz
meas ac loopgain_cmfb_db find db_cmfb at=10
.endc
.end
