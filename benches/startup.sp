startup: bias start-up from power-down release, steady and ramped supply

* steady supply, pd released at 10 us
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd 0 bias
vsense ib_gm1 load 0
xrc vcref vdd 0 sky130_fd_pr__res_high_po_0p35 L=136.7
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin ib_in ib_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfb ib_fb ib_fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfc ib_fc ib_fc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcm ib_cm ib_cm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdgm2 ib_gm2 ib_gm2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply ramped over 100 us with pd high, pd released at 120 us
vramp vddr 0 pwl(0 0 100u {vdd})
vpdr pdr 0 pwl(0 0 100u {vdd} 120u {vdd} 120.002u 0)
xbiasr pdr rb_in rb_fb rb_fc rb_cm rb_gm1 rb_gm2 rcref vddr 0 bias
vsenser rb_gm1 loadr 0
xrcr rcref vddr 0 sky130_fd_pr__res_high_po_0p35 L=136.7
xloadr loadr loadr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrin rb_in rb_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfb rb_fb rb_fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfc rb_fc rb_fc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcm rb_cm rb_cm 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgm2 rb_gm2 rb_gm2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vsense) i(vsenser) i(vramp)
tran 0.05u 200u

* steady supply
meas tran ifinal avg i(vsense) from=180u to=200u
let target = 0.95*ifinal
meas tran trise when i(vsense)=target rise=1
let bias_us = (trise - 10u)*1e6
print bias_us

* ramped supply
meas tran ipd_ramp avg i(vramp) from=105u to=118u
meas tran ifinal_ramp avg i(vsenser) from=180u to=200u
let target_ramp = 0.95*ifinal_ramp
meas tran trise_ramp when i(vsenser)=target_ramp rise=1
let ramp_bias_us = (trise_ramp - 120u)*1e6
let ramp_ib_ua = ifinal_ramp*1e6
let ramp_pd_ua = -ipd_ramp*1e6
print ramp_bias_us ramp_ib_ua ramp_pd_ua
.endc
.end
