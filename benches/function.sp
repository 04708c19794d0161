* function: wake-up, channel gain and supply current
.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp
.include build/logic/sequencer.spice
.include spice/shrewchop.sp

* supplies, ramped in 5 us with pd high
* The run starts from zero on every node with the supply ramp, as the chip
* powers up, because in power-down the amplifier's nodes float and a run
* from a DC operating point did not finish.
vdd vdd 0 pwl(0 0 5u {vdd})
vss vss 0 0

* thermopile at 0.3 V, +1 mV then -1 mV from 1.3 ms
vcm cm 0 0.3
vsp sp cm pwl(0 0.5m 1.3m 0.5m 1.3001m -0.5m)
vsn sn cm pwl(0 -0.5m 1.3m -0.5m 1.3001m 0.5m)
rsp sp inp 40k
rsn sn inn 40k

* 200 kHz clock, pd follows the supply and falls at 20 us, hold for 8 chop cycles
vclk clk_src 0 pulse(0 {vdd} 10u 2n 2n 2.498u 5u)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 5u {vdd} 20u {vdd} 20.002u 0)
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

* A gain within 4% and a 1% settling band need no more than reltol=1e-3,
* which cuts this bench's run time by about a third.
.option reltol=1e-3

.control
set num_threads=1
save v(out) v(vref) i(vdd)
tran 100n 2.1m uic
wrdata function.txt v(out,vref) i(vdd)
.endc
.end
