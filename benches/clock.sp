clock: chop phase edges, duty and skew from a supply ramp with power-down pulses
.include spice/clkgen.sp

* supplies, ramped in 5 us with pd high
vdd vdd 0 pwl(0 0 5u {vdd})
vss vss 0 0

* pin clocks at 45% and 55% duty through the pad resistance
vclklo clklo_src 0 pulse(0 {vdd} 6u 2n 2n 2.248u 5u)
rclklo clklo_src clklo 50
vclkhi clkhi_src 0 pulse(0 {vdd} 6u 2n 2n 2.748u 5u)
rclkhi clkhi_src clkhi 50

* power-down released at 7.5 us, then high from 27 us
* The second release falls 1 ns after a rising clk edge for one generator and
* 1 ns before it for the other, so that the gate sees pd and clk change
* together.
vpdlo pdlo_src 0 pwl(0 0 5u {vdd} 7.5u {vdd} 7.502u 0 27u 0 27.002u {vdd} 31.001u {vdd} 31.003u 0)
rpdlo pdlo_src pdlo 1k
vpdhi pdhi_src 0 pwl(0 0 5u {vdd} 7.5u {vdd} 7.502u 0 27u 0 27.002u {vdd} 30.999u {vdd} 31.001u 0)
rpdhi pdhi_src pdhi 1k

* clock generators, each loaded by the amplifier's four choppers
xlo clklo pdlo philo phiblo vdd vss clkgen
xhi clkhi pdhi phihi phibhi vdd vss clkgen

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

* The sparse solver gives the same figures about 1.4 times faster.
* Keep reltol at 1e-4 here, because at the channel benches' 1e-3 the edge
* times that set duty and skew move by up to 0.8 ns.
.option klu reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clklo) v(clkhi) v(philo) v(phiblo) v(phihi) v(phibhi)

* Run twice, once with steps as coarse as the channel benches take and once
* with 1 ns steps, because a clock that counts right at one step size can
* still lose edges at the other.
foreach tmax 100n 1n
  tran $tmax 57u uic

  * mark each sample after the ramp, and each sample in which a generator runs
  * A generator starts on the first rising clk edge after the falling edge
  * that ends the first clk-high time after pd falls.
  let n = length(time)
  let late = time[1,n-1]
  let after_ramp = late gt 6u
  let run_lo = (late gt 8.26u)*(late lt 27u) + (late gt 33.26u)
  let run_hi = (late gt 8.76u)*(late lt 27u) + (late gt 33.76u)

  * count pin clock rises while each generator runs
  let up = v(clklo) gt v(vdd)/2
  let expected_lo = mean(((up[1,n-1] - up[0,n-2]) gt 0)*run_lo)*(n-1)
  let up = v(clkhi) gt v(vdd)/2
  let expected_hi = mean(((up[1,n-1] - up[0,n-2]) gt 0)*run_hi)*(n-1)

  * count phase edges of both generators after the ramp
  let up = v(philo) gt v(vdd)/2
  let edges_philo = mean(abs(up[1,n-1] - up[0,n-2])*after_ramp)*(n-1)
  let up = v(phiblo) gt v(vdd)/2
  let edges_phiblo = mean(abs(up[1,n-1] - up[0,n-2])*after_ramp)*(n-1)
  let up = v(phihi) gt v(vdd)/2
  let edges_phihi = mean(abs(up[1,n-1] - up[0,n-2])*after_ramp)*(n-1)
  let up = v(phibhi) gt v(vdd)/2
  let edges_phibhi = mean(abs(up[1,n-1] - up[0,n-2])*after_ramp)*(n-1)
  let edge_error = abs(edges_philo - expected_lo) + abs(edges_phiblo - expected_lo) + abs(edges_phihi - expected_hi) + abs(edges_phibhi - expected_hi)
  print expected_lo edges_philo edges_phiblo expected_hi edges_phihi edges_phibhi edge_error
end

* add the edge errors of both runs
let phi_edge_error = floor(tran1.edge_error + tran2.edge_error + 0.5)
echo "phi_edge_error = $&phi_edge_error"
meas tran vdd_end find v(vdd) at=40u
let half = vdd_end/2

* edges after 40 us, where phi may start high or low
meas tran lo_rise1 when v(philo)=half rise=1 td=40u
meas tran lo_rise2 when v(philo)=half rise=2 td=40u
meas tran lo_fall1 when v(philo)=half fall=1 td=40u
meas tran lo_fall2 when v(philo)=half fall=2 td=40u
meas tran lob_fall1 when v(phiblo)=half fall=1 td=40u
meas tran lob_rise1 when v(phiblo)=half rise=1 td=40u
meas tran hi_rise1 when v(phihi)=half rise=1 td=40u
meas tran hi_rise2 when v(phihi)=half rise=2 td=40u
meas tran hi_fall1 when v(phihi)=half fall=1 td=40u
meas tran hi_fall2 when v(phihi)=half fall=2 td=40u
meas tran hib_fall1 when v(phibhi)=half fall=1 td=40u
meas tran hib_rise1 when v(phibhi)=half rise=1 td=40u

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
