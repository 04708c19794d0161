clock: chop phase duty and skew from an uneven 200 kHz pin clock
.include spice/clkgen.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* pin clocks at 45% and 55% duty through the pad resistance
vclklo clklo_src 0 pulse(0 {vdd} 0 2n 2n 2.248u 5u)
rclklo clklo_src clklo 50
vclkhi clkhi_src 0 pulse(0 {vdd} 0 2n 2n 2.748u 5u)
rclkhi clkhi_src clkhi 50

* clock generators, each loaded by the amplifier's four choppers
xlo clklo pd philo phiblo vdd vss clkgen
xhi clkhi pd phihi phibhi vdd vss clkgen

* signal sides at the levels each chopper sees in the amplifier
vin_lo in_lo 0 0.3
vfb_lo fb_lo 0 0.4
vx_lo x_lo 0 1.55
xmodin_lo in_lo in_lo m1 m2 philo phiblo vdd vss chopper
xmodfb_lo fb_lo fb_lo m3 m4 philo phiblo vdd vss chopper
xdemod_lo x_lo x_lo m5 m6 philo phiblo vdd vss chopper
xsink_lo in_lo in_lo m7 m8 philo phiblo vdd vss chopper
vin_hi in_hi 0 0.3
vfb_hi fb_hi 0 0.4
vx_hi x_hi 0 1.55
xmodin_hi in_hi in_hi n1 n2 phihi phibhi vdd vss chopper
xmodfb_hi fb_hi fb_hi n3 n4 phihi phibhi vdd vss chopper
xdemod_hi x_hi x_hi n5 n6 phihi phibhi vdd vss chopper
xsink_hi in_hi in_hi n7 n8 phihi phibhi vdd vss chopper

.control
set num_threads=1
save v(vdd) v(philo) v(phiblo) v(phihi) v(phibhi)
tran 1n 55u 28u
let half = v(vdd)[0]/2

* edges after 31 us, where phi may start high or low
meas tran lo_rise1 when v(philo)=half rise=1 td=31u
meas tran lo_rise2 when v(philo)=half rise=2 td=31u
meas tran lo_fall1 when v(philo)=half fall=1 td=31u
meas tran lo_fall2 when v(philo)=half fall=2 td=31u
meas tran lob_fall1 when v(phiblo)=half fall=1 td=31u
meas tran lob_rise1 when v(phiblo)=half rise=1 td=31u
meas tran hi_rise1 when v(phihi)=half rise=1 td=31u
meas tran hi_rise2 when v(phihi)=half rise=2 td=31u
meas tran hi_fall1 when v(phihi)=half fall=1 td=31u
meas tran hi_fall2 when v(phihi)=half fall=2 td=31u
meas tran hib_fall1 when v(phibhi)=half fall=1 td=31u
meas tran hib_rise1 when v(phibhi)=half rise=1 td=31u

* phi high and low times within one period
let lo_first = lo_fall1 gt lo_rise1
let lo_fall = lo_first*lo_fall1 + (1 - lo_first)*lo_fall2
let lo_high = lo_fall - lo_rise1
let lo_low = lo_rise2 - lo_fall
let hi_first = hi_fall1 gt hi_rise1
let hi_fall = hi_first*hi_fall1 + (1 - hi_first)*hi_fall2
let hi_high = hi_fall - hi_rise1
let hi_low = hi_rise2 - hi_fall

* duty error as the high time's distance from half the period, worst clock
let lo_duty_ns = abs(lo_high - lo_low)/2*1e9
let hi_duty_ns = abs(hi_high - hi_low)/2*1e9
let duty_error_ns = (lo_duty_ns + hi_duty_ns + abs(lo_duty_ns - hi_duty_ns))/2

* phib edges against the phi edges they mirror, worst of both
let lo_skew_rise = abs(lob_fall1 - lo_rise1)*1e9
let lo_skew_fall = abs(lob_rise1 - lo_fall1)*1e9
let lo_skew_ns = (lo_skew_rise + lo_skew_fall + abs(lo_skew_rise - lo_skew_fall))/2
let hi_skew_rise = abs(hib_fall1 - hi_rise1)*1e9
let hi_skew_fall = abs(hib_rise1 - hi_fall1)*1e9
let hi_skew_ns = (hi_skew_rise + hi_skew_fall + abs(hi_skew_rise - hi_skew_fall))/2
let skew_ns = (lo_skew_ns + hi_skew_ns + abs(lo_skew_ns - hi_skew_ns))/2
let period_us = (lo_rise2 - lo_rise1)*1e6
print lo_duty_ns hi_duty_ns duty_error_ns lo_skew_ns hi_skew_ns skew_ns period_us
.endc
.end
