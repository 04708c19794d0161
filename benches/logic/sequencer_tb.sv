// Sequencer function testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 10000.0;
    localparam real SETTLE = 200.0;
    localparam int  SHORTEST_HOLD = 5;
    localparam int  SYNC_EDGES = 2;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic [3:0] hold_cycles = 4'd8;
    logic       clock_running = 1'b1;
    wire        hold;
    wire        ready;

    int    failures = 0;
    int    checks = 0;
    string case_name = "start";

    // Device under test
`ifdef NETLIST
    sequencer dut (
        .clk(clk), .pd(pd),
        .hold_cycles_0(hold_cycles[0]), .hold_cycles_1(hold_cycles[1]),
        .hold_cycles_2(hold_cycles[2]), .hold_cycles_3(hold_cycles[3]),
        .hold(hold), .ready(ready)
    );
`else
    sequencer dut (.clk(clk), .pd(pd), .hold_cycles(hold_cycles), .hold(hold), .ready(ready));
`endif

    // Chop phase, stopped low as the clock generator leaves it
    initial begin
        forever begin
            #(PERIOD / 2);
            clk = clock_running ? ~clk : 1'b0;
        end
    end

    // Reference model
    // It counts rising edges since the release as a plain integer, so it
    // shares neither the synchroniser nor the 4-bit count of the design.
    int model_edges = 0;
    bit model_hold = 1'b1;

    function automatic int hold_limit(input logic [3:0] cycles);
        return (cycles < SHORTEST_HOLD) ? SHORTEST_HOLD : int'(cycles);
    endfunction

    always @(posedge pd) begin
        model_edges = 0;
        model_hold = 1'b1;
    end

    always @(posedge clk) begin
        if (pd) begin
            model_edges = 0;
            model_hold = 1'b1;
        end else begin
            model_edges = model_edges + 1;
            if (model_hold && model_edges >= SYNC_EDGES + hold_limit(hold_cycles))
                model_hold = 1'b0;
        end
    end

    // Compare outputs with the model
    task automatic check(input string where);
        checks = checks + 1;
        if (hold !== model_hold || ready !== !model_hold) begin
            failures = failures + 1;
            $display("FAIL at %.3f us in %s, %s: hold %b ready %b, model hold %b (edge %0d, hold_cycles %0d)",
                     $realtime / 1000.0, case_name, where, hold, ready, model_hold, model_edges, hold_cycles);
        end
    endtask

    always @(posedge clk) begin
        #(SETTLE);
        check("after rising edge");
    end

    always @(negedge clk) check("mid cycle");

    // Stimulus helpers
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Move pd a fraction of a period after the next rising edge
    task automatic set_pd_after_edge(input logic level, input real fraction);
        @(posedge clk);
        #(fraction * PERIOD);
        pd = level;
        #(SETTLE / 4);
        check(level ? "after pd rise" : "after pd release");
    endtask

    task automatic set_cycles_after_edge(input int cycles, input real fraction);
        @(posedge clk);
        #(fraction * PERIOD);
        hold_cycles = cycles[3:0];
    endtask

    task automatic start_case(input string name);
        case_name = name;
        $display("case %s", name);
    endtask

    // Change hold_cycles a number of edges into the count
    task automatic change_while_counting(input string name, input int start_cycles,
                                         input real release_at, input int edges_before,
                                         input int new_cycles, input real change_at,
                                         input int edges_after);
        start_case(name);
        hold_cycles = start_cycles[3:0];
        set_pd_after_edge(1'b0, release_at);
        wait_edges(SYNC_EDGES + edges_before);
        set_cycles_after_edge(new_cycles, change_at);
        wait_edges(edges_after);
        set_pd_after_edge(1'b1, 0.29);
    endtask

    // Draw from a fixed-seed linear congruential sequence
    int unsigned random_state = 32'd17;

    function automatic int next_random(input int range);
        random_state = random_state * 32'd1103515245 + 32'd12345;
        return int'((random_state >> 16) % range);
    endfunction

    // Release positions inside the period, away from both edges and the checks
    real fractions [8] = '{0.03, 0.13, 0.29, 0.41, 0.62, 0.77, 0.88, 0.97};

    initial begin
        wait_edges(3);

        // Every hold length, released at several positions in the period,
        // then pd raised again while ready
        for (int cycles = 0; cycles < 16; cycles++) begin
            start_case($sformatf("hold_cycles %0d", cycles));
            hold_cycles = cycles[3:0];
            set_pd_after_edge(1'b0, fractions[cycles % 8]);
            wait_edges(SYNC_EDGES + hold_limit(cycles[3:0]) + 20);
            if (model_hold) begin
                failures = failures + 1;
                $display("FAIL in %s: the model never released the hold", case_name);
            end
            set_pd_after_edge(1'b1, fractions[(cycles + 3) % 8]);
            wait_edges(2);
        end

        // pd raised in the synchroniser and during the count
        start_case("pd raised in the synchroniser");
        hold_cycles = 4'd8;
        set_pd_after_edge(1'b0, 0.41);
        set_pd_after_edge(1'b1, 0.62);
        wait_edges(2);
        set_pd_after_edge(1'b0, 0.13);
        wait_edges(14);

        start_case("pd raised during the count");
        set_pd_after_edge(1'b1, 0.29);
        wait_edges(1);
        set_pd_after_edge(1'b0, 0.88);
        wait_edges(5);
        set_pd_after_edge(1'b1, 0.77);
        wait_edges(3);
        set_pd_after_edge(1'b0, 0.03);
        wait_edges(14);

        start_case("short pd pulse during the count");
        set_pd_after_edge(1'b1, 0.29);
        set_pd_after_edge(1'b0, 0.41);
        wait_edges(4);
        @(posedge clk);
        #(0.3 * PERIOD);
        pd = 1'b1;
        #(0.05 * PERIOD);
        pd = 1'b0;
        #(SETTLE / 4);
        check("after short pd pulse");
        wait_edges(14);

        start_case("pd raised one period after ready");
        set_pd_after_edge(1'b1, 0.62);
        set_pd_after_edge(1'b0, 0.62);
        wait_edges(SYNC_EDGES + 8);
        set_pd_after_edge(1'b1, 0.97);
        wait_edges(2);

        // Clock stopped through power-down, as the clock generator does
        start_case("clock stopped in power-down");
        hold_cycles = 4'd6;
        clock_running = 1'b0;
        #(3 * PERIOD);
        check("clock stopped");
        #(0.37 * PERIOD);
        pd = 1'b0;
        #(1.5 * PERIOD);
        check("released, clock still stopped");
        clock_running = 1'b1;
        wait_edges(14);
        set_pd_after_edge(1'b1, 0.29);

        // hold_cycles changed while counting
        change_while_counting("limit lowered below the count", 12, 0.41, 7, 6, 0.62, 8);
        change_while_counting("limit lowered to the count", 12, 0.13, 6, 7, 0.41, 8);
        change_while_counting("limit lowered under 5 early in the count", 12, 0.77, 1, 2, 0.88, 10);
        change_while_counting("limit lowered to 0 late in the count", 15, 0.29, 10, 0, 0.13, 8);
        change_while_counting("limit raised during the count", 6, 0.62, 2, 14, 0.29, 18);

        start_case("limit changed in the synchroniser");
        hold_cycles = 4'd15;
        set_pd_after_edge(1'b0, 0.97);
        set_cycles_after_edge(5, 0.03);
        wait_edges(12);
        set_pd_after_edge(1'b1, 0.29);

        start_case("limit changed after ready");
        hold_cycles = 4'd5;
        set_pd_after_edge(1'b0, 0.41);
        wait_edges(SYNC_EDGES + 7);
        set_cycles_after_edge(15, 0.62);
        wait_edges(4);
        set_cycles_after_edge(0, 0.13);
        wait_edges(18);
        set_pd_after_edge(1'b1, 0.29);
        wait_edges(2);

        // Seeded random walk of pd and hold_cycles
        start_case("random walk");
        for (int step = 0; step < 300; step++) begin
            case (next_random(5))
                0: set_pd_after_edge(~pd, fractions[next_random(8)]);
                1: set_cycles_after_edge(next_random(16), fractions[next_random(8)]);
                default: wait_edges(next_random(4) + 1);
            endcase
        end

        $display("%0d checks", checks);
        if (checks == 0) begin
            $display("FAIL: no check was made");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
