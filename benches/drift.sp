CFIA gain at -40 C and 85 C

.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* Input polarity, +1 or -1
.param sign=1

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Thermopile at 0.3 V, 1 mV differential
vtp tp 0 {0.3+sign*0.5m}
vtn tn 0 {0.3-sign*0.5m}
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

* Start the prefilter at the chopped output
* The operating point holds the choppers still, so the prefilter would start
* at the static output, raw offset included, and recharge through the
* amplifier output for tens of us. Each polarity is a run of its own that
* starts the prefilter at +-100 mV about the output common mode. The rest
* (gain error and offset times 100) settles with about 20 us, which holds
* the amplifier output low by 2% of it, so the post script reads the last two
* chop periods of 40 us.
.ic v(xdut.xfilter.np)={0.264*vdd+sign*0.05} v(xdut.xfilter.nn)={0.264*vdd-sign*0.05}

.save v(xdut.outp) v(xdut.outn)
.option klu

.control
set num_threads=1

* Each run sets its own temperature in place of the corner's, and ngspice
* re-evaluates the models at each tran (the log shows "Doing analysis at
* TEMP"). The post script reads those lines back.

* Run +1 mV cold and hot
option temp=-40
tran 100n 40u 0 200n
wrdata drift_cold_positive.txt v(xdut.outp,xdut.outn)
option temp=85
tran 100n 40u 0 200n
wrdata drift_hot_positive.txt v(xdut.outp,xdut.outn)

* Run -1 mV cold and hot
alterparam sign=-1
reset
option temp=-40
tran 100n 40u 0 200n
wrdata drift_cold_negative.txt v(xdut.outp,xdut.outn)
option temp=85
tran 100n 40u 0 200n
wrdata drift_hot_negative.txt v(xdut.outp,xdut.outn)
.endc
.end
