buffer_in_follow: follower gain of the input buffer at full scale

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bias current from a mirror of about 100 MOhm output resistance
ibias vdd ibias 1u
rbias vdd ibias 100meg

* Thermopile at 0.3 V, stepped from -2 mV to +2 mV across it
vcm cm 0 0.3
vd d 0 0
etp tp cm d 0 0.5
etn tn cm d 0 -0.5
rtp tp inp 40k
rtn tn inn 40k

* Summing nodes held by the folded cascode's sources
vsum sum 0 {vdd - 0.25}
rxp sum xp 20k
rxn sum xn 20k

* R1 as in the array, ten 100 kOhm units in parallel
xr1_1 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_2 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_3 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_4 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_5 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_6 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_7 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_8 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_9 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1
xr1_10 ra rb vss sky130_fd_pr__res_high_po_0p35 l=88.83 mult=1

* Feedback inputs tied to the R1 ends, as in the amplifier
xdut inp inn ra rb ra rb xp xn ibias vdd vss buffer_in

.control
set num_threads=1
dc vd -2m 2m 4m

* Take the gain from the input to the voltage forced across R1, and its error in percent
let vin = v(inp) - v(inn)
let vr1 = v(ra) - v(rb)
let follower_gain = (vr1[1] - vr1[0])/(vin[1] - vin[0])
let gain_error_pct = 100*(1 - follower_gain)
print gain_error_pct

* Take the error of the voltage across R1 at +2 mV, in mV
let offset_mv = 1000*(vin[1] - vr1[1])
print offset_mv
.endc
.end
