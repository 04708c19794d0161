// Sequencer reset testbench

`timescale 1ns / 1ps

// Four copies start from unknown state, each with its own clock and pd, so
// that every way of entering power-down meets a design that has never been
// reset.
module sequencer_reset_tb;

    localparam real PERIOD = 10000.0;
    localparam int  COPIES = 4;

    logic [COPIES-1:0] clk = '0;
    logic [COPIES-1:0] pd = '0;
    logic [COPIES-1:0] clock_running = '0;
    logic [COPIES-1:0] armed = '0;
    logic [3:0]        hold_cycles = 4'd8;
    wire  [COPIES-1:0] hold;
    wire  [COPIES-1:0] ready;

    int unknown_outputs = 0;
    int checks = 0;

    // Devices under test
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
`ifdef NETLIST
        sequencer dut (
            .clk(clk[copy]), .pd(pd[copy]),
            .hold_cycles_0(hold_cycles[0]), .hold_cycles_1(hold_cycles[1]),
            .hold_cycles_2(hold_cycles[2]), .hold_cycles_3(hold_cycles[3]),
            .hold(hold[copy]), .ready(ready[copy])
        );
`else
        sequencer dut (
            .clk(clk[copy]), .pd(pd[copy]), .hold_cycles(hold_cycles),
            .hold(hold[copy]), .ready(ready[copy])
        );
`endif

        // Chop phase of this copy
        initial begin
            forever begin
                #(PERIOD / 2);
                if (clock_running[copy])
                    clk[copy] = ~clk[copy];
            end
        end
    end

    // Count unknown outputs of every copy whose pd has been asserted
    task automatic check_outputs(input string where);
        for (int copy = 0; copy < COPIES; copy++) begin
            if (armed[copy]) begin
                checks = checks + 2;
                if ($isunknown(hold[copy])) begin
                    unknown_outputs = unknown_outputs + 1;
                    $display("UNKNOWN hold of copy %0d at %.3f us, %s: %b", copy, $realtime / 1000.0, where, hold[copy]);
                end
                if ($isunknown(ready[copy])) begin
                    unknown_outputs = unknown_outputs + 1;
                    $display("UNKNOWN ready of copy %0d at %.3f us, %s: %b", copy, $realtime / 1000.0, where, ready[copy]);
                end
            end
        end
    endtask

    task automatic assert_pd(input int copy);
        pd[copy] = 1'b1;
        armed[copy] = 1'b1;
        #20;
        check_outputs($sformatf("20 ns after pd of copy %0d", copy));
    endtask

    // Check every 1.25 us, off the clock edges
    initial begin
        #(PERIOD / 16);
        forever begin
            check_outputs("periodic");
            #(PERIOD / 8);
        end
    end

    initial begin
        // Show the unknown start
        pd[3] = 1'bx;
        #1;
        $display("start: hold %b, ready %b (copies 3 to 0)", hold, ready);
        if (!$isunknown(hold) && !$isunknown(ready))
            $display("note: outputs were known before any reset");

        // Copy 3: pd high from power-up, clock stopped
        $display("copy 3: pd high from power-up, clock stopped");
        assert_pd(3);

        // Copy 0: clock stopped low, as the clock generator leaves it
        #(2.3 * PERIOD);
        $display("copy 0: pd asserted with the clock stopped low");
        assert_pd(0);

        // Copy 1: clock running through power-down
        $display("copy 1: pd asserted with the clock running");
        clock_running[1] = 1'b1;
        #(3.4 * PERIOD);
        assert_pd(1);

        // Copy 2: clock stopped high
        $display("copy 2: pd asserted with the clock stopped high");
        clk[2] = 1'b1;
        #(1.1 * PERIOD);
        assert_pd(2);
        #(2.7 * PERIOD);

        // Release every copy and run each to ready and beyond
        $display("all copies: pd released, clocks running");
        clock_running = '1;
        #(0.3 * PERIOD);
        pd = '0;
        #(12 * PERIOD);
        if (ready !== '1)
            $display("note: not every copy reached ready (%b)", ready);
        #(10 * PERIOD);

        // Enter power-down again from ready
        $display("all copies: pd asserted again from ready");
        for (int copy = 0; copy < COPIES; copy++) begin
            assert_pd(copy);
            #(0.7 * PERIOD);
        end
        #(3 * PERIOD);

        $display("%0d output checks", checks);
        if (checks == 0) begin
            $display("UNKNOWN: no check was made");
            unknown_outputs = unknown_outputs + 1;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
