* function: wake-up, channel gain and supply current
.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* supplies, ramped in 5 us with pd high
* The run starts from zero on every node with the supply ramp, as the chip
* powers up, because in power-down the amplifier's nodes float and a run
* from a DC operating point did not finish.
vdd vdd 0 pwl(0 0 5u {vdd})
vss vss 0 0

* Input step, reference and hold length, changed by --at outside CI
.param vin=1m vref_level=0.35 hold_cycles=8

* thermopile at 0.3 V, +vin then -vin from 1.3 ms
vcm cm 0 0.3
vsp sp cm pwl(0 {vin/2} 1.3m {vin/2} 1.3001m {-vin/2})
vsn sn cm pwl(0 {-vin/2} 1.3m {-vin/2} 1.3001m {vin/2})
rsp sp inp 40k
rsn sn inn 40k

* 200 kHz clock, pd follows the supply and falls at 20 us
vclk clk_src 0 pulse(0 {vdd} 10u 2n 2n 2.498u 5u)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 5u {vdd} 20u {vdd} 20.002u 0)
rpd pd_src pd 1k
* hold length pins, tied through 100 Ohm as on the board
.param hc0_level={hold_cycles - 2*floor(hold_cycles/2)}
.param hc1_level={floor(hold_cycles/2) - 2*floor(hold_cycles/4)}
.param hc2_level={floor(hold_cycles/4) - 2*floor(hold_cycles/8)}
.param hc3_level={floor(hold_cycles/8)}
rhc0 hc0 hc0_node 100
rhc1 hc1 hc1_node 100
rhc2 hc2 hc2_node 100
rhc3 hc3 hc3_node 100
vhc0 hc0_node 0 pwl(0 0 5u {vdd*hc0_level})
vhc1 hc1_node 0 pwl(0 0 5u {vdd*hc1_level})
vhc2 hc2_node 0 pwl(0 0 5u {vdd*hc2_level})
vhc3 hc3_node 0 pwl(0 0 5u {vdd*hc3_level})
vref vref_src 0 {vref_level}
rref vref_src vref 100

xdut inp inn clk pd hold vref out phi vdd vss channel
cload out 0 5p

* sequencer, its synthesised netlist run by Icarus
.include benches/sequencer_cosim.sp

* The sparse solver runs the channel about 1.4 times faster. XSPICE lowers
* trtol from 7 to 1 once an A device is present, which doubles the time
* points, so xtrtol keeps the step control of the other benches.
.option klu xtrtol=7

.control
set num_threads=1
save v(out) v(vref) i(vdd)
tran 500n 2.1m uic
wrdata function.txt v(out,vref) i(vdd)
.endc
.end
