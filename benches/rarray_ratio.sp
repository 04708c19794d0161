rarray_ratio: R2 to R1 ratio at the amplifier's levels

* supplies
vss vss 0 0

* R1 at the input common mode, R2 at the output common mode
vr1a r1a 0 0.305
vr1b r1b 0 0.295
vr2a r2a 0 0.455
vr2b r2b 0 0.445
vr2c r2c 0 0.45
xdut r1a r1b r2a r2c r2b vss rarray

.control
set num_threads=1
op
let ratio = abs(i(vr1a))/abs(i(vr2a))
print ratio
.endc
.end
