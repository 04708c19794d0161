filter_ac: Gm-C filter response with 0 and 5 pF on out
.include spice/filter.sp

* supplies and bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd 0 bias
xdin ib_in ib_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfb ib_fb ib_fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfc ib_fc ib_fc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcm ib_cm ib_cm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CFIA-like drive, 1 MOhm per side
* The CFIA loop crosses near 500 kHz into about 0.3 pF, so its closed-loop
* output looks like 1/(2 pi 500 kHz 0.3 pF), about 1 MOhm, across the band.
vip sp 0 dc 0.4 ac 0.5
vin sn 0 dc 0.4 ac -0.5
rip sp inp 1meg
rin sn inn 1meg
vvref vr 0 0.35
rvref vr vref 1k
vhold hold 0 0

xfilter inp inn vref hold out ib_gm1 ib_gm2 vcref vdd 0 filter
cload out 0 1e-18

.control
set num_threads=1

* measure unloaded
ac dec 40 10 100k
let h = db(v(out) - v(vref))
meas ac h0 find h at=10
let hdrop = h - h0 + 3.0103
meas ac f3db_hz when hdrop=0 fall=1
meas ac hmax max h
let peaking_db = hmax - h0
print f3db_hz peaking_db

* measure with 5 pF
alter cload c=5e-12
ac dec 40 10 100k
let h = db(v(out) - v(vref))
meas ac h0 find h at=10
let hdrop = h - h0 + 3.0103
meas ac f3db_hz when hdrop=0 fall=1
meas ac hmax max h
let peaking_db = hmax - h0
print f3db_hz peaking_db
.endc
.end
