CFIA gain against a known raw offset

* The amplifier is wired here from its leaf cells in the order of spice/cfia.sp,
* with a source vos in series with buffer_in's inp after the input modulator, where
* a pair offset sits, and a current ixos between the summing nodes, which makes the
* same output square without moving buffer_in. Run it without mismatch.

.include spice/filter.sp
.include spice/clkgen.sp

.param vos=0 ixos=0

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

* Bias and chop phases
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd vss bias
xclock clk pd phi phib vdd vss clkgen

* Amplifier with the offset source and the summing-node current
xmodin inp inn bip bin phi phib vdd vss chopper
vos bip bipo dc {vos}
xbufin bipo bin r1a r1b r1a r1b xp xn ib_in vdd vss buffer_in
xmodfb outp outn fbp fbn phi phib vdd vss chopper
xbuffb fbp fbn r2a r2b r2a r2b xn xp ib_fb vdd vss buffer_fb
xres r1a r1b r2a r2c r2b vss rarray
xdemod xp xn sn sp phi phib vdd vss chopper
ixos xp xn dc {ixos}
xsink mp mn np nn phi phib vdd vss chopper
xout xp xn sp sn mp mn np nn outp outn vcmfb ib_fc vdd vss fcascode
xcm r2c vcmfb pd ib_cm vdd vss cmfb

* Filter
xfilter outp outn vref hold out ib_gm1 ib_gm2 vcref vdd vss filter
cload out 0 5p

* Start the prefilter where it settles, as in cfia_tran
.param prefilter_cm=0.45
.ic v(xfilter.np)={prefilter_cm + 50*level} v(xfilter.nn)={prefilter_cm - 50*level}

.save v(outp) v(outn)

.control
set num_threads=1

* Take the prefilter's start from the operating point
op
let output_cm = (v(outp) + v(outn))/2
alterparam prefilter_cm = $&output_cm

* Zero input, then +1 mV and -1 mV
reset
tran 10n 70u 0 20n
wrdata cfia_zero.txt v(outp,outn)
alterparam level=1m
reset
tran 10n 30u 0 20n
wrdata cfia_positive.txt v(outp,outn)
alterparam level=-1m
reset
tran 10n 30u 0 20n
wrdata cfia_negative.txt v(outp,outn)
.endc
.end
