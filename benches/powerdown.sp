* powerdown: supply current with pd high and the clock running
.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp
.include build/logic/sequencer.spice
.include spice/shrewchop.sp

* supplies, ramped in 5 us with pd high, from zero on every node
vdd vdd 0 pwl(0 0 5u {vdd})
vss vss 0 0

* thermopile at rest
vcm cm 0 0.3
rsp cm inp 40k
rsn cm inn 40k

* 200 kHz clock, pd high throughout
vclk clk_src 0 pulse(0 {vdd} 10u 2n 2n 2.498u 5u)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 5u {vdd})
rpd pd_src pd 1k
vhc0 hc0 0 0
vhc1 hc1 0 0
vhc2 hc2 0 0
rhc3 hc3 vdd 100
vref vref_src 0 0.35
rref vref_src vref 100

xdut inp inn clk pd hc0 hc1 hc2 hc3 vref out ready vdd vss shrewchop
cload out 0 5p
cready ready 0 10f

* The sparse solver gives the same figures about 1.4 times faster.
.option klu

.control
set num_threads=1
save i(vdd)
tran 100n 100u uic
meas tran ipd avg i(vdd) from=50u to=100u
let ipd_ua = abs(ipd) * 1e6
print ipd_ua
.endc
.end
