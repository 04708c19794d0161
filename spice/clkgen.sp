* Chop clock generator

.subckt clkgen clk pd phi phib vdd vss

* Gate the pin clock
xreset pd vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xgate pd clk vss vss vdd vdd clk_gated sky130_fd_sc_hd__and2b_1

* Divide by two
xdivider clk_gated toggle reset_b vss vss vdd vdd count toggle sky130_fd_sc_hd__dfrbp_1

* Retime both phases on one edge
* The two retiming flops are the same cell, so phi and phib switch through
* matched paths. Only their static set or reset pin differs, which keeps
* phi low and phib high in power-down.
xretime_phi clk_gated count reset_b vdd vss vss vdd vdd phi_early phi_early_n sky130_fd_sc_hd__dfbbp_1
xretime_phib clk_gated toggle vdd reset_b vss vss vdd vdd phib_early phib_early_n sky130_fd_sc_hd__dfbbp_1

* Drive the chopper gates
* clkbuf_16: 0.2 pF of chopper gates per phase, edges near 0.1 ns
xdrive_phi phi_early vss vss vdd vdd phi sky130_fd_sc_hd__clkbuf_16
* clkbuf_16: matched to the phi driver
xdrive_phib phib_early vss vss vdd vdd phib sky130_fd_sc_hd__clkbuf_16

.ends clkgen
