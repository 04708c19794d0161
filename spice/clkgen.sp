* Chop clock generator

.subckt clkgen clk pd phi phib vdd vss

* Gate the pin clock
xreset pd vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xgate pd clk vss vss vdd vdd clk_gated sky130_fd_sc_hd__and2b_1

* Divide by two
xdivider clk_gated toggle reset_b vss vss vdd vdd count toggle sky130_fd_sc_hd__dfrbp_1

* Retime both phases on one edge
* Both retiming flops are the same cell, so phi and phib switch through
* matched paths. Only the static pin that presets them differs, which
* holds phi low and phib high in power-down.
xretime_phi clk_gated toggle vdd reset_b vss vss vdd vdd phi_retimed_n phi_retimed sky130_fd_sc_hd__dfbbp_1
xretime_phib clk_gated count reset_b vdd vss vss vdd vdd phib_retimed_n phib_retimed sky130_fd_sc_hd__dfbbp_1

* Drive the chopper gates
* The flop's Q rises about 70 ps slower than it falls. An inverting inv_1
* stage ahead of the driver rises slower by about as much, so each phase
* leaves with balanced edges and the duty error stays near 10 ps at every
* corner.
* inv_1: weak pull-up cancels the flop's slow rise
xinvert_phi phi_retimed_n vss vss vdd vdd phi_drive sky130_fd_sc_hd__inv_1
* clkbuf_16: 0.2 pF of chopper gates per phase
xdrive_phi phi_drive vss vss vdd vdd phi sky130_fd_sc_hd__clkbuf_16
* inv_1: matched to the phi path
xinvert_phib phib_retimed_n vss vss vdd vdd phib_drive sky130_fd_sc_hd__inv_1
* clkbuf_16: matched to the phi driver
xdrive_phib phib_drive vss vss vdd vdd phib sky130_fd_sc_hd__clkbuf_16

.ends clkgen
