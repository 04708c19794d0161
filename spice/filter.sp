* Gm-C output filter

.subckt filter inp inn vref hold out ib_gm1 ib_gm2 vcref vdd vss

* average the chop square ahead of the translator
* The amplifier output carries a square of up to +-0.4 V differential, which
* the translator could not follow linearly. A 12 kHz differential pole cuts
* it to a triangle of about +-40 mV. The amplifier's output impedance is
* 0.9 MOhm differential, so the resistors are twenty times that, or the
* recharge after an input step would hold its output 4% low for tens of us.
* No DC current flows, so resistor mismatch adds no offset.
xrfp np inp vss sky130_fd_pr__res_high_po_0p35 L=17940 $ 20 MOhm
xrfn nn inn vss sky130_fd_pr__res_high_po_0p35 L=17940 $ 20 MOhm
xcfd np nn sky130_fd_pr__cap_mim_m3_1 W=12.65 L=12.65 $ 0.32 pF differential
xcfp np vss sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF, common-mode part of the square
xcfn nn vss sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF, common-mode part of the square

* translate the amplifier output to the reference, p = vref + np - nn
* Both transconductors then see their inputs near vref, so their triode pairs
* share one common mode and the gain no longer follows the amplifier's.
xshift p vref nn np p ib_gm1 vdd vss dda

* triode source rail
* The triode pairs lose gm per volt of VC as their |vgs| grows, so their
* sources and wells sit on vtr, which a flipped voltage follower holds at vref
* plus the |vgs| of one triode device carrying a fixed share of the bias
* current. VC is referred to vtr through RC. At 1.62 V the rail is in
* dropout at ss and ff, where the pairs see what they saw from vdd.
* The rx and vtr poles both lie near 250 kHz under about 54 dB of loop gain,
* and without xcc the rail oscillated at 4.3 MHz and put 1.4 mV of ripple on out.
xrn rx ib_gm1 vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=16 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ replica current, long against the swing of rx
xrr rx vref vtr vtr sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one triode device, |vgs| 1.20 to 1.26 V
xrs vtr rx vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak pass, keeps rx low so the replica stays saturated
xcr vtr vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF rail decoupling
xcc rx vtr sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 $ 0.6 pF Miller, splits the rx and vtr poles
* RC is p+ poly, whose 0.89 per mille/C against R1's 0.51 takes back about
* 40% of the cutoff's fall with temperature.
xrc vcref vtr sky130_fd_pr__res_generic_po W=1 L=2295 $ VC = I RC, centres the cutoff between ss at 85 C and ff at -40 C
cwrca vcref vss 0.2p $ poly over field, half of 0.4 pF
cwrcb vtr vss 0.2p $ poly over field, half of 0.4 pF

* integrator and follower
* The second pair of the integrator is gated off, which halves the current
* that the holding loops and the output mirror must match.
xgm1 p out vdd vdd a vcref ib_gm1 vdd vss vtr gm4
xgm2 a out a out out vcref ib_gm2 vdd vss vtr gm4

* C1 at node a, 29.9 pF beside 1.2 pF of gm4 gates
xc1a a vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc1b a vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc1c a vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc1d a vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc1e a vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc1f a vss sky130_fd_pr__cap_mim_m3_1 W=48.5 L=50 $ trim unit, centres fc at 1.95 kHz

* C2 at out, 27.8 pF beside 0.9 pF of gates, Butterworth at a 2.5 pF load
xc2a out vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc2b out vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc2c out vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc2d out vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc2e out vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF unit
xc2f out vss sky130_fd_pr__cap_mim_m3_1 W=28.3 L=50 $ trim unit, sets Q

* hold switches, long channel against leakage into a
xhn1 a hold vref vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vref with 1.3 V of drive
xhp1 a holdb vref vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes the gate near vdd
xhn2 out hold vref vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vref with 1.3 V of drive
xhp2 out holdb vref vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ completes the gate near vdd
xhi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xhi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter

* wire loads
cwa a vss 10f
cwout out vss 10f

.ends filter
