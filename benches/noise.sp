CFIA input noise at 100 kHz, choppers held

.include spice/cfia.sp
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

* Thermopile, its noise excluded
vcm tn 0 0.3
vd tp tn dc 0 ac 1
rsp tp inp 40k noisy=0
rsn tn inn 40k noisy=0

* Amplifier loaded by the filter, hold low
xamp inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd 0 cfia
vref vref_src 0 0.35
rref vref_src vref 100
vhold hold 0 0
xfilter outp outn vref hold out ib_gm1 ib_gm2 vcref vdd 0 filter
cload out 0 5p

.control
set num_threads=1

* Gain at the chop frequency
ac lin 1 100k 100k
let gain_100k = mag(v(outp,outn))
print gain_100k

* Noise density, input-referred
* KLU breaks .noise, so this deck keeps the default solver.
noise v(outp,outn) vd lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum*1e9
print vn_100k_nv
.endc
.end
