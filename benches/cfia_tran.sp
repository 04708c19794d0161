CFIA chopped transient at 0 and +-1 mV

.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Thermopile at 0.3 V, one run each at 0, +1 mV and -1 mV differential
.param level=0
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

* Start the prefilter where it settles
* The prefilter's 20 MOhm and 0.7 pF settle with a time constant of 22 us
* at tt and 27 us at ss, and until then the amplifier output carries part
* of their charging current, which read the gain about 0.5% low 35 us after
* a step. Each run starts both sides at the operating point's output common
* mode, apart by the output's 100 times the input.
.param prefilter_cm=0.45
.ic v(xdut.xfilter.np)={prefilter_cm + 50*level} v(xdut.xfilter.nn)={prefilter_cm - 50*level}

.save v(xdut.outp) v(xdut.outn) v(xdut.xamp.xcm.vi)

* The sparse solver gives the same figures about 1.4 times faster.
* Keep reltol at 1e-4 here, because at the channel benches' 1e-3 the
* residual offset of single mismatch samples moved by up to 2 uV.
.option klu reltol=1e-4

.control
set num_threads=1

* Take the prefilter's start from the operating point
op
let output_cm = (v(xdut.outp) + v(xdut.outn))/2
alterparam prefilter_cm = $&output_cm

* Zero input
* The chopped square of the raw offset leaves the prefilter a tail of its
* own, so this run keeps its 40 us of settling.
reset
tran 100n 70u 0 200n
wrdata cfia_zero.txt v(xdut.outp,xdut.outn)
let out_cm = (v(xdut.outp) + v(xdut.outn))/2
meas tran out_cm_v avg out_cm from=40u to=70u
meas tran cm_trim_v avg v(xdut.xamp.xcm.vi) from=40u to=70u

* +1 mV and -1 mV
alterparam level=1m
reset
tran 100n 30u 0 200n
wrdata cfia_positive.txt v(xdut.outp,xdut.outn)
alterparam level=-1m
reset
tran 100n 30u 0 200n
wrdata cfia_negative.txt v(xdut.outp,xdut.outn)
.endc
.end
