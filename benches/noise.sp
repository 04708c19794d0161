CFIA input noise at 100 kHz, choppers held

.include spice/cfia.sp

* Supplies and static clock
vsup vdd 0 {vdd}
vphi phi 0 {vdd}
vphib phib 0 0
vpd pd 0 0

* Bias
iin vdd ib_in 1u
ifb vdd ib_fb 1u
ifc vdd ib_fc 1u
icm vdd ib_cm 1u

* Thermopile, its noise excluded
vcm tn 0 0.3
vd tp tn dc 0 ac 1
rsp tp inp 40k noisy=0
rsn tn inn 40k noisy=0

* Amplifier and filter input estimate
xdut inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd 0 cfia
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.control
set num_threads=1

* Gain at the chop frequency
ac lin 1 100k 100k
let gain_100k = mag(v(outp,outn))
print gain_100k

* Noise density, input-referred
noise v(outp,outn) vd lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum*1e9
print vn_100k_nv
.endc
.end
