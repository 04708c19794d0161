model transfer_curve: channel output from -2 mV to +2 mV in nine steps

.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Thermopile at 0.3 V, its differential level set before each run
.param level=-2m
vcm cm 0 0.3
vdp tp cm dc {level/2}
vdn cm tn dc {level/2}
rsp tp inp 40k
rsn tn inn 40k

* 200 kHz clock, pd low, hold released
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 1k
vhold hold_src 0 0
rhold hold_src hold 1k
vref vref_src 0 0.35
rref vref_src vref 100

xdut inp inn clk pd hold vref out phi vdd vss channel
cload out 0 5p

* Start every node of the signal path near its settled level
* The prefilter and both filter capacitors start where a gain of 100 puts
* them, so each run settles only the few tenths of a percent between that
* and the channel's own gain.
.ic v(phi)={vdd} v(xdut.phib)=0
.ic v(xdut.xfilter.np)={0.269*vdd + 50*level} v(xdut.xfilter.nn)={0.269*vdd - 50*level}
.ic v(xdut.xfilter.a)={0.35 + 100*level} v(out)={0.35 + 100*level}

.option klu

.control
set num_threads=1
save v(out) v(vref)

* Run each level alike
let index = 0
foreach step -2m -1.5m -1m -0.5m 0 0.5m 1m 1.5m 2m
  alterparam level=$step
  reset
  tran 100n 300u
  wrdata transfer_curve_{$&index}.txt v(out,vref)
  let index = index + 1
end
.endc
.end
