* Chop clock generator

.subckt clkgen clk pd phi phib vdd vss

* Gate the pin clock
* pd is sampled onto a MIM node while clk is high, and copied onto a second
* one while clk is low. The gate enable then changes only while clk is low,
* so clk_gated starts and stops with whole pulses wherever pd changes. A
* release within about a nanosecond of a falling clk edge can leave the first
* node part way, and its resistive keeper settles it to either level within
* a few tens of nanoseconds, long before the next rising edge.
xreset pd vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xsample pd clk vss vss vdd vdd run_sampled sky130_fd_sc_hd__einvp_1
* 10 um x 10 um, about 0.2 pF: 20 ns with the keeper resistor
xhold_sampled run_sampled vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xsense_sampled run_sampled vss vss vdd vdd run_sampled_n sky130_fd_sc_hd__inv_1
xkeep_sampled run_sampled_n vss vss vdd vdd run_kept sky130_fd_sc_hd__inv_1
* about 100 kOhm: weak enough for the tristate to overwrite
xkeeper run_kept run_sampled vss sky130_fd_pr__res_high_po_0p35 L=98 mult=1
xcopy run_sampled_n clk vss vss vdd vdd run sky130_fd_sc_hd__einvn_1
* 10 um x 10 um: holds run through the high half of clk
xhold_run run vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xgate clk run vss vss vdd vdd clk_gated sky130_fd_sc_hd__and2_1

* Divide by two
* Each divider state is charge on a MIM node, written by a tristate inverter
* in one half of the clock and held in the other. The latch and flip-flop
* cells keep their state on femtofarad nodes, and ngspice let those settle in
* the wrong state within one time step across a clock edge, at reltol 1e-3
* and at 1e-4. The tristate that writes a MIM node is off before its input
* moves. A resistive keeper holds each node once written: its 20 ns time
* constant cannot flip the node within a time step, and with the clock
* stopped it holds a rail. Without it, the held node's only DC path was the
* leakage of its own tristate, whose input is that node inverted, so the
* stopped divider sat at mid rail with phi and phib both half on, and one
* mismatch sample at ss found no operating point.
* In power-down both tristates are on and state_a is driven low, so phi falls
* and phib rises within a few nanoseconds even while clk_gated is high.
* state_a takes the inverse of state_b while clk_gated is low
xforce_a state_b pd vss vss vdd vdd write_a_in sky130_fd_sc_hd__or2_1
xenable_a clk_gated reset_b vss vss vdd vdd write_a_n sky130_fd_sc_hd__and2_1
xwrite_a write_a_in write_a_n vss vss vdd vdd state_a sky130_fd_sc_hd__einvn_1
* 10 um x 10 um, about 0.2 pF: a hundred times the gate load it drives
xhold_a state_a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xinvert_a state_a vss vss vdd vdd state_a_n sky130_fd_sc_hd__inv_1
* keeper: state_a_n inverted back onto state_a through about 100 kOhm,
* weak enough for the tristate to overwrite (as on run_sampled)
xkeep_a state_a_n vss vss vdd vdd state_a_kept sky130_fd_sc_hd__inv_1
xkeeper_a state_a_kept state_a vss sky130_fd_pr__res_high_po_0p35 L=98 mult=1
* state_b copies state_a while clk_gated or pd is high
xenable_b clk_gated pd vss vss vdd vdd write_b sky130_fd_sc_hd__or2_1
xwrite_b state_a_n write_b vss vss vdd vdd state_b sky130_fd_sc_hd__einvp_1
* 10 um x 10 um: matched to state_a
xhold_b state_b vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xinvert_b state_b vss vss vdd vdd state_b_n sky130_fd_sc_hd__inv_1
* keeper: matched to state_a
xkeep_b state_b_n vss vss vdd vdd state_b_kept sky130_fd_sc_hd__inv_1
xkeeper_b state_b_kept state_b vss sky130_fd_pr__res_high_po_0p35 L=98 mult=1

* Select the phases
* Each phase follows state_a while clk_gated is high and state_b while it is
* low. The two are equal at every falling edge, so the phases change only on
* rising edges, and both states stay still while the select switches.
xselect_phi state_b state_a clk_gated vss vss vdd vdd phi_select sky130_fd_sc_hd__mux2_1
xselect_phib state_b_n state_a_n clk_gated vss vss vdd vdd phib_select sky130_fd_sc_hd__mux2_1

* Drive the chopper gates
* The mux output falls about 120 ps later than it rises at tt (250 ps at ss),
* because its inner node rises through stacked pull-ups. The stacked pull-up
* of a nor2_1 with tied inputs delays the other edge by as much, so the duty
* error and skew stay within 20 ps at tt, ss and ff.
xinvert_phi phi_select vss vss vdd vdd phi_invert sky130_fd_sc_hd__inv_1
* nor2_1, inputs tied: stacked pull-up matches the mux
xbalance_phi phi_invert phi_invert vss vss vdd vdd phi_drive sky130_fd_sc_hd__nor2_1
* clkbuf_16: 0.2 pF of chopper gates per phase
xdrive_phi phi_drive vss vss vdd vdd phi sky130_fd_sc_hd__clkbuf_16
xinvert_phib phib_select vss vss vdd vdd phib_invert sky130_fd_sc_hd__inv_1
* nor2_1, inputs tied: matched to the phi path
xbalance_phib phib_invert phib_invert vss vss vdd vdd phib_drive sky130_fd_sc_hd__nor2_1
* clkbuf_16: matched to the phi driver
xdrive_phib phib_drive vss vss vdd vdd phib sky130_fd_sc_hd__clkbuf_16

.ends clkgen
