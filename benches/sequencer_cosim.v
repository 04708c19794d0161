// Sequencer netlist for co-simulation

// ngspice's Icarus bridge maps scalar ports in order, and the outputs of a
// vector port stayed at zero in a trial, so the hold length comes in as
// four pins.
`timescale 1ns / 1ps

module sequencer_cosim (clk, pd, hc0, hc1, hc2, hc3, hold, ready);
    input wire clk, pd, hc0, hc1, hc2, hc3;
    output wire hold, ready;

    sequencer logic_core (
        .clk(clk), .pd(pd),
        .hold_cycles_0(hc0), .hold_cycles_1(hc1), .hold_cycles_2(hc2), .hold_cycles_3(hc3),
        .hold(hold), .ready(ready)
    );
endmodule
