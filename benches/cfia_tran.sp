CFIA chopped transient at 0 and +-1 mV

.include spice/cfia.sp

* Supplies
vsup vdd 0 {vdd}
vpd pd 0 0

* Bias
iin vdd ib_in 1u
ifb vdd ib_fb 1u
ifc vdd ib_fc 1u
icm vdd ib_cm 1u

* Chop clock, 100 kHz, complementary, through a driver resistance
vphi phisrc 0 pulse(0 {vdd} 0 2n 2n 4.998u 10u)
vphib phibsrc 0 pulse({vdd} 0 0 2n 2n 4.998u 10u)
rphi phisrc phi 500
rphib phibsrc phib 500

* Thermopile at 0.3 V, 0 then +1 mV then -1 mV differential
vtp tp 0 pwl(0 0.3 70u 0.3 70.1u 0.3005 135u 0.3005 135.1u 0.2995 200u 0.2995)
vtn tn 0 pwl(0 0.3 70u 0.3 70.1u 0.2995 135u 0.2995 135.1u 0.3005 200u 0.3005)
rsp tp inp 40k
rsn tn inn 40k

* Amplifier and filter input estimate
xdut inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd 0 cfia
cloadp outp 0 0.2p
cloadn outn 0 0.2p

.save v(outp) v(outn)

.control
set num_threads=1
tran 10n 200u 0 20n
wrdata cfia_tran.txt v(outp,outn)
.endc
.end
