chopper_ron: switch on-resistance at the levels the choppers pass

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* phases held, one chopper per phase and level
vhi hi 0 {vdd}
vlo lo 0 0

* input level, 0.3 V, as at the input and sink choppers
va1 a1 0 0.301
vb1p b1p 0 0.3
vb1n b1n 0 0.3
xphi1 a1 a1 b1p b1n hi lo vdd vss chopper
va2 a2 0 0.301
vb2p b2p 0 0.3
vb2n b2n 0 0.3
xphib1 a2 a2 b2p b2n lo hi vdd vss chopper

* summing-node level, vdd - 0.25 V, as at the demodulator
va3 a3 0 {vdd - 0.249}
vb3p b3p 0 {vdd - 0.25}
vb3n b3n 0 {vdd - 0.25}
xphi3 a3 a3 b3p b3n hi lo vdd vss chopper
va4 a4 0 {vdd - 0.249}
vb4p b4p 0 {vdd - 0.25}
vb4n b4n 0 {vdd - 0.25}
xphib3 a4 a4 b4p b4n lo hi vdd vss chopper

.control
set num_threads=1
op

* weakest conducting switch, from its 1 mV drop
let g1 = abs(i(vb1p))
let g2 = abs(i(vb1n))
let g3 = abs(i(vb2p))
let g4 = abs(i(vb2n))
let g5 = abs(i(vb3p))
let g6 = abs(i(vb3n))
let g7 = abs(i(vb4p))
let g8 = abs(i(vb4n))
compose g_all values $&g1 $&g2 $&g3 $&g4 $&g5 $&g6 $&g7 $&g8
let ron_kohm = 1e-6/vecmin(g_all)
let spread_pct = (vecmax(g_all) - vecmin(g_all))/vecmin(g_all)*100
print ron_kohm
.endc
.end
