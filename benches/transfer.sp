transfer: channel gain from the zero-input output to +1 mV and to -1 mV
.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* thermopile at 0.3 V, its differential voltage set before each run
.param level=0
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

* Start with the chop phases defined
* Holding phi high and phib low for the operating point starts the
* amplifier at its static level, whichever state the divider settles in.
* The chopped gain is about 2% below the static one, so each run still
* carries a settling error in proportion to its level. The three runs share
* one length and one window, so that error is the same in both one-sided
* gains, and the zero-input run takes out what does not follow the level.
.ic v(phi)={vdd} v(xdut.phib)=0

* The sparse solver gives the same figures about 1.4 times faster.
.option klu

.control
set num_threads=1
save v(out) v(vref)

* Run the zero, +1 mV and -1 mV levels alike
tran 100n 300u
wrdata transfer_zero.txt v(out,vref)
alterparam level=1m
reset
tran 100n 300u
wrdata transfer_pos.txt v(out,vref)
alterparam level=-1m
reset
tran 100n 300u
wrdata transfer_neg.txt v(out,vref)
.endc
.end
