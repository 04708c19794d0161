held: the amplifier with its choppers held, for its raw offset and its buffers in situ

.include spice/cfia.sp
.include spice/clkgen.sp

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias pd ib_in ib_fb ib_fc ib_cm ib_gm1 ib_gm2 vcref vdd vss bias

* Chop phases held by the clock generator
* Its own pd pin is held high, as in power-down, which drives the divider's
* state to phi low and phib high through its force path. With pd low and the
* pin clock stopped, the state rests on a keeper latch instead, and an
* operating point reached by gmin stepping left both phases low at ss in one
* mismatch sample, each chopper's crossed and straight paths conducting at
* once through their pfets.
vclk clk 0 0
vpdclk pd_clock 0 {vdd}
xclock clk pd_clock phi phib vdd vss clkgen

* Start the clock generator at its power-down state
* Its keepers make each state node bistable. Started from zero, the Newton
* iteration took over 100 steps at ss and fell back to gmin stepping, about
* 8,000 iterations a run, and at reltol 1e-3 that path once stopped 22 mV off
* the bias cell's solution, 150 mV off at the output, where a tight tolerance
* or these nodesets give the same state in 65 iterations.
.nodeset v(xclock.reset_b)=0 v(xclock.clk_gated)=0
+ v(xclock.run_sampled)=0 v(xclock.run_sampled_n)={vdd} v(xclock.run_kept)=0 v(xclock.run)=0
+ v(xclock.state_a)=0 v(xclock.state_a_n)={vdd} v(xclock.state_a_kept)=0
+ v(xclock.state_b)=0 v(xclock.state_b_n)={vdd} v(xclock.state_b_kept)=0
+ v(xclock.write_a_in)={vdd} v(xclock.write_a_n)=0 v(xclock.write_b)={vdd}
+ v(xclock.phi_select)=0 v(xclock.phi_invert)={vdd} v(xclock.phi_drive)=0 v(phi)=0
+ v(xclock.phib_select)={vdd} v(xclock.phib_invert)=0 v(xclock.phib_drive)={vdd} v(phib)={vdd}

* Thermopile at 0.3 V, swept across full scale
* Each mismatch sample adds its own raw offset, which the held choppers leave
* static. A sweep from +2 mV to -2 mV puts the signal with and against it, so
* one of its two ends carries full scale plus the offset, the largest level
* on R2 in use, and R2's low end sits where the feedback buffer's sinks meet
* it.
vcm cm 0 0.3
vd d 0 0
etp tp cm d 0 0.5
etn tn cm d 0 -0.5
rtp tp inp 40k
rtn tn inn 40k

* Amplifier without the filter, whose prefilter draws no DC current
xamp inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd vss cfia

* Start each loop's high-gain nodes near the design's levels
* The levels were fitted at 3.5 mV across the thermopile over the supplies of
* tt, ss and ff; the sweep's first point at 2 mV is close enough. Without
* them the operating point falls back to about 1,500 gmin steps, which
* doubles the run time. The buffers' inner nets carry the schematics' names.
.nodeset v(outp)={0.280*vdd + 0.153} v(outn)={0.275*vdd - 0.182}
+ v(xamp.vcmfb)={0.868 - 0.148*vdd} v(xamp.xcm.vi)={0.539 + 0.011*vdd}
+ v(xbias.net3)={1.370*vdd - 1.524}
+ v(xamp.xbufin.gatea)={1.271 - 0.254*vdd} v(xamp.xbufin.gateb)={1.293 - 0.260*vdd}
+ v(xamp.xbufin.net3)={0.968 - 0.209*vdd} v(xamp.xbufin.net8)={0.968 - 0.209*vdd}
+ v(xamp.xbuffb.net6)={0.629 + 0.083*vdd} v(xamp.xbuffb.net11)={1.094 + 0.060*vdd}
+ v(xamp.xbuffb.net5)={0.861 - 0.101*vdd} v(xamp.xbuffb.net10)={0.859 - 0.101*vdd}

.control
set num_threads=1

* Sweep the thermopile from +2 mV to -2 mV in 0.5 mV steps
* Points 0 and 8 are the ends of full scale, 3, 4 and 5 are +0.5, 0 and -0.5 mV.
dc vd 2m -2m -0.5m

* Raw offset: the output at zero input over the static gain from -0.5 mV to +0.5 mV
let vout = v(outp) - v(outn)
let static_gain = (vout[3] - vout[5])/1m
print static_gain
let raw_output_mv = 1000*vout[4]
print raw_output_mv
let raw_offset_mv = raw_output_mv/static_gain
print raw_offset_mv

* Input buffer: gain from its inputs to the voltage forced across R1, over full scale
let vin = v(xamp.bip) - v(xamp.bin)
let vr1 = v(xamp.r1a) - v(xamp.r1b)
let in_gain_error_pct = 100*(1 - (vr1[0] - vr1[8])/(vin[0] - vin[8]))
print in_gain_error_pct

* Feedback buffer: error of the voltage forced across R2 at the end where R2 carries the most,
* in mV, positive where R2 carries more than its inputs
let vfb = v(xamp.fbp) - v(xamp.fbn)
let vr2 = v(xamp.r2a) - v(xamp.r2b)
let worst = 0
if abs(vr2[8]) > abs(vr2[0])
  let worst = 8
end
let fb_follower_error_mv = 1000*(abs(vr2[worst]) - abs(vfb[worst]))
print fb_follower_error_mv

* R2's low end and the voltage across R2 there, where the feedback buffer's sinks have the least room
let r2_low = (v(xamp.r2a) + v(xamp.r2b) - abs(vr2))/2
let r2_low_v = r2_low[worst]
print r2_low_v
let r2_mv = 1000*abs(vr2[worst])
print r2_mv
.endc
.end
