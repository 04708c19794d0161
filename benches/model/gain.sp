model gain: amplifier gain from +1 mV and -1 mV on transistors

.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Thermopile at 0.3 V, its differential level set before each run
.param level=1m
vtp tp 0 {0.3 + level/2}
vtn tn 0 {0.3 - level/2}
rsp tp inp 40k
rsn tn inn 40k

* 200 kHz clock, pd low
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 1k

* Filter held at vref, so its first transconductor loads the amplifier
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
vref vref_src 0 0.35
rref vref_src vref 100

xdut inp inn clk pd hold vref out phi vdd vss channel
cload out 0 5p

* Start the prefilter at its settled level
* The 20 MOhm prefilter loads the amplifier output for tens of microseconds
* after any change of its level, so both sides start where a gain of 100
* puts them.
.ic v(xdut.xfilter.np)={0.269*vdd + 50*level} v(xdut.xfilter.nn)={0.269*vdd - 50*level}

.save v(phi) v(xdut.outp) v(xdut.outn)

.option klu

.control
set num_threads=1

* Run +1 mV and -1 mV alike
tran 10n 30u 0 20n
wrdata gain_pos.txt v(phi) v(xdut.outp,xdut.outn)
alterparam level=-1m
reset
tran 10n 30u 0 20n
wrdata gain_neg.txt v(phi) v(xdut.outp,xdut.outn)
.endc
.end
