buffer_fb_follow: follower error of the feedback buffer at full scale

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current from a mirror of about 100 MOhm output resistance
ibias vdd ibias 1u
rbias vdd ibias 100meg

* Amplifier outputs at 2 mV times 100 through the feedback chopper's switches
vop op 0 0.55
von on 0 0.35
rop op inp 5k
ron on inn 5k

* Summing nodes held by the folded cascode's sources
vsum sum 0 {vdd - 0.25}
rxp sum xp 20k
rxn sum xn 20k

* R2 as in the array, ten 100 kOhm units in series with the centre tap after five
xr2_1 ra r2_1 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_5 r2_4 r2c vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_6 r2c r2_6 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1
xr2_10 r2_9 rb vss sky130_fd_pr__res_high_po_0p35 l=87.26 mult=1

* Feedback inputs tied to the R2 ends, as in the amplifier
xdut inp inn ra rb ra rb xp xn ibias vdd vss buffer_fb

.control
set num_threads=1
op

* Take the error of the voltage forced across R2, in mV
let follower_error_mv = 1000*((v(inp) - v(inn)) - (v(ra) - v(rb)))
print follower_error_mv
.endc
.end
