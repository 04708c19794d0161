CFIA chopped transient at 0 and +-1 mV

.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Thermopile at 0.3 V, 0 then +1 mV then -1 mV differential
vtp tp 0 pwl(0 0.3 70u 0.3 70.1u 0.3005 135u 0.3005 135.1u 0.2995 200u 0.2995)
vtn tn 0 pwl(0 0.3 70u 0.3 70.1u 0.2995 135u 0.2995 135.1u 0.3005 200u 0.3005)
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

* Start the prefilter level
* The operating point holds the choppers still, so the amplifier output and
* the filter's 20 MOhm prefilter sit at the static offset times 100. Once the
* chopping starts, the prefilter discharges through the amplifier output for
* tens of us and shifts the zero reading, so it starts at the output's common
* mode on both sides instead.
.ic v(xdut.xfilter.np)={0.264*vdd} v(xdut.xfilter.nn)={0.264*vdd}

.save v(xdut.outp) v(xdut.outn) v(xdut.xamp.xcm.vi)

* The sparse solver gives the same figures about 1.4 times faster.
* Keep reltol at 1e-4 here, because at the channel benches' 1e-3 the
* residual offset of single mismatch samples moved by up to 2 uV.
.option klu reltol=1e-4

.control
set num_threads=1
tran 100n 200u 0 200n
wrdata cfia_tran.txt v(xdut.outp,xdut.outn)

* Report the output common mode over the zero-input window
let out_cm = (v(xdut.outp) + v(xdut.outn))/2
meas tran out_cm_v avg out_cm from=40u to=70u
meas tran cm_trim_v avg v(xdut.xamp.xcm.vi) from=40u to=70u
.endc
.end
