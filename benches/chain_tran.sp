* chain_tran: filter output offset and ripple, input shorted
.include spice/cfia.sp
.include spice/filter.sp
.include spice/clkgen.sp
.include spice/channel.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* thermopile shorted at 0.3 V common mode
vcm cm 0 0.3
rsp cm inp 40k
rsn cm inn 40k

* 200 kHz clock, pd low, hold released at 20 us
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 1k
vhold hold_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rhold hold_src hold 1k
vref vref_src 0 0.35
rref vref_src vref 100

xdut inp inn clk pd hold vref out phi vdd vss channel
cload out 0 5p

* Start the prefilter level
* The operating point holds the choppers still, so the amplifier output and
* the filter's 20 MOhm prefilter sit at the static offset times 100, which
* then discharges into the filter for tens of us. Both sides start at the
* output's common mode instead.

* Stop at 500 us
* The offset still drifts by about 0.2 mV per 100 us towards zero there.
* At ss (8 samples) it read within 0.41 mV of its value at 700 us, larger in
* size in seven of them, and the shorter run keeps CI within its time.
.ic v(xdut.xfilter.np)={0.264*vdd} v(xdut.xfilter.nn)={0.264*vdd}

* The sparse solver gives the same figures about 1.4 times faster.
.option klu

.control
set num_threads=1
save v(out) v(vref)
tran 100n 500u
wrdata chain_tran.txt v(out,vref)
.endc
.end
