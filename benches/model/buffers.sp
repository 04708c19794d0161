model buffers: both buffers with their choppers and R1 and R2, chopped at +-1 mV

* buffer_in takes the thermopile through the input chopper, and buffer_fb
* takes 100 times the same level through the feedback chopper. Each pass
* drain meets the summing-node level through an ammeter.

.include spice/clkgen.sp

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd vss bias

* 200 kHz clock
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
rclk clk_src clk 50
xclock clk pd phi phib vdd vss clkgen

* Load the phases with the demodulator and the sink chopper
xdemod hi1 hi1 hi2 hi2 phi phib vdd vss chopper
xsink lo1 lo1 lo2 lo2 phi phib vdd vss chopper
vhi1 hi1 0 {vdd - 0.25}
vhi2 hi2 0 {vdd - 0.25}
vlo1 lo1 0 0.3
vlo2 lo2 0 0.3

* Thermopile at 0.3 V, its differential level set before each run
.param level=1m
vtp tp 0 {0.3 + level/2}
vtn tn 0 {0.3 - level/2}
rsp tp inp 40k
rsn tn inn 40k

* Amplifier outputs at their common mode, 100 times the level apart
vop op 0 {0.269*vdd + 50*level}
von on 0 {0.269*vdd - 50*level}
vsp op outp 0
vsn on outn 0

* Choppers, buffers and the array
xmodin inp inn bip bin phi phib vdd vss chopper
xbufin bip bin r1a r1b r1a r1b ia ib ib_in vdd vss buffer_in
xmodfb outp outn fbp fbn phi phib vdd vss chopper
xbuffb fbp fbn r2a r2b r2a r2b fa fb ib_fb vdd vss buffer_fb
xres r1a r1b r2a r2c r2b vss rarray

* Summing nodes, with ammeters on each pass drain
vsum sum 0 {vdd - 0.25}
via sum ia 0
vib sum ib 0
vfa sum fa 0
vfb sum fb 0

* Start with the chop phases defined
.ic v(phi)={vdd} v(phib)=0

.control
set num_threads=1
save v(phi) v(tp) v(inp) v(tn) v(inn) v(bip) v(bin) v(r1a) v(r1b) i(via) i(vib)
+ i(vsp) i(vsn) v(fbp) v(fbn) v(r2a) v(r2b) i(vfa) i(vfb)

* Run +1 mV and -1 mV alike
tran 10n 20u
wrdata buffers_pos.txt v(phi) v(tp,inp) v(inn,tn) v(bip,bin) v(r1a,r1b) i(via) i(vib) i(vsp) i(vsn) v(fbp,fbn) v(r2a,r2b) i(vfa) i(vfb)
alterparam level=-1m
reset
tran 10n 20u
wrdata buffers_neg.txt v(phi) v(tp,inp) v(inn,tn) v(bip,bin) v(r1a,r1b) i(via) i(vib) i(vsp) i(vsn) v(fbp,fbn) v(r2a,r2b) i(vfa) i(vfb)
.endc
.end
