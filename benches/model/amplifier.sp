model amplifier: noise, loop gain and filter response, choppers held

* The amplifier is wired here from its leaf cells in the order of spice/cfia.sp,
* with a Tian probe between the feedback chopper and buffer_fb.

.include spice/filter.sp
.include spice/clkgen.sp

* Supplies and power-down
vsup vdd 0 {vdd}
vpd pd 0 0

* Bias
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd 0 bias

* Chop clock held in power-down, which parks phi low and phib high
vclk clk 0 0
vclockpd clockpd 0 {vdd}
xclock clk clockpd phi phib vdd 0 clkgen

* Thermopile at 0.3 V, its noise excluded
vcm tn 0 0.3
vd tp tn dc 0 ac 1
rsp tp inp 40k noisy=0
rsn tn inn 40k noisy=0

* Amplifier with the loop probe
xmodin inp inn bip bin phi phib vdd 0 chopper
xbufin bip bin r1a r1b r1a r1b xp xn ib_in vdd 0 buffer_in
xmodfb outp outn fbp fbn phi phib vdd 0 chopper
xbuffb hbp hbn r2a r2b r2a r2b xn xp ib_fb vdd 0 buffer_fb
xres r1a r1b r2a r2c r2b 0 rarray
xdemod xp xn sn sp phi phib vdd 0 chopper
xsink mp mn np nn phi phib vdd 0 chopper
xout xp xn sp sn mp mn np nn outp outn vcmfb ib_fc vdd 0 fcascode
xcm r2c vcmfb pd ib_cm vdd 0 cmfb
vlp hbp fbp dc 0 ac 0
vln hbn fbn dc 0 ac 0
ilp 0 hbp dc 0 ac 0
iln 0 hbn dc 0 ac 0

* Filter loaded with 5 pF, hold low
vref vref_src 0 0.35
rref vref_src vref 100
vhold hold 0 0
xfilter outp outn vref hold out ib_gm1 ib_gm2 vcref vdd 0 filter
cload out 0 5p

.control
set num_threads=1

* Amplifier and filter response
ac dec 20 10 10meg
let amplifier = v(outp,outn)
let filter = (v(out) - v(vref))/v(outp,outn)
wrdata amplifier_ac.txt real(amplifier) imag(amplifier) real(filter) imag(filter)

* Current-feedback loop gain, Tian's voltage then current injection
alter vd acmag=0
alter @vlp[acmag]=1
alter @vln[acmag]=1
alter @vln[acphase]=180
ac lin 1 10 10
alter @vlp[acmag]=0
alter @vln[acmag]=0
alter @ilp[acmag]=1
alter @iln[acmag]=1
alter @iln[acphase]=180
ac lin 1 10 10
let tv = -(ac2.v(fbp) - ac2.v(fbn))/(ac2.v(hbp) - ac2.v(hbn))
let imode = (ac3.i(vlp) - ac3.i(vln))/2
let ti = imode/(1 - imode)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_gain = real(loop)
print loop_gain
alter @ilp[acmag]=0
alter @iln[acmag]=0

* Input-referred noise density, source excluded
* KLU breaks .noise, so this deck keeps the default solver.
alter vd acmag=1
noise v(outp,outn) vd dec 5 1 1meg
setplot previous
wrdata amplifier_noise.txt inoise_spectrum
.endc
.end
