filter_ac: Gm-C filter response driven by the amplifier, 0 and 5 pF on out
.include spice/cfia.sp
.include spice/filter.sp

* supplies, bias and held choppers
* With phi held high the amplifier is an ordinary closed loop, so the filter
* sees the amplifier's own output common mode and output impedance.
vdd vdd 0 {vdd}
vpd pd 0 0
vphi phi 0 {vdd}
vphib phib 0 0
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd 0 bias

* thermopile at 0.3 V, differential AC drive
vcm cm 0 0.3
vsp sp cm dc 0 ac 0.5
vsn cm sn dc 0 ac 0.5
rsp sp inp 40k
rsn sn inn 40k
xamp inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd 0 cfia

* reference and hold
vvref vr 0 0.35
rvref vr vref 100
vhold hold 0 0

xfilter outp outn vref hold out ib_gm1 ib_gm2 vcref vdd 0 filter
cload out 0 1e-18

.control
set num_threads=1

* record the amplifier's output common mode
op
let common_mode_v = (v(outp) + v(outn))/2
print common_mode_v

* measure unloaded
ac dec 40 10 100k
let h = db((v(out) - v(vref))/(v(outp) - v(outn)))
meas ac h0 find h at=10
let dc_gain = 10^(h0/20)
print dc_gain
let hdrop = h - h0 + 3.0103
meas ac f3db_hz when hdrop=0 fall=1
meas ac hmax max h
let peaking_db = hmax - h0
print f3db_hz peaking_db
wrdata filter_ac_unloaded.txt h

* measure with 5 pF
alter cload c=5e-12
ac dec 40 10 100k
let h = db((v(out) - v(vref))/(v(outp) - v(outn)))
meas ac h0 find h at=10
let hdrop = h - h0 + 3.0103
meas ac f3db_hz when hdrop=0 fall=1
meas ac hmax max h
let peaking_db = hmax - h0
print f3db_hz peaking_db
wrdata filter_ac_5p.txt h
.endc
.end
