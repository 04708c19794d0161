model rarray: R1 and R2 at the amplifier's levels

* Supplies
vss vss 0 0

* R1 at the input common mode, R2 at the output common mode
vr1a r1a 0 0.3005
vr1b r1b 0 0.2995
vr2a r2a 0 {0.269*vdd + 0.05}
vr2b r2b 0 {0.269*vdd - 0.05}
xdut r1a r1b r2a r2c r2b vss rarray

.control
set num_threads=1
op
let r1_ohm = 1m/abs(i(vr1a))
let r2_ohm = 0.1/abs(i(vr2a))
print r1_ohm r2_ohm
.endc
.end
