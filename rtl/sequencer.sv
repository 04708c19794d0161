// Wake-up sequencer

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] hold_cycles,
    output logic       hold,
    output logic       ready
);

    localparam logic [3:0] SHORTEST_HOLD = 4'd5;

    logic [1:0] release_sync;
    logic [3:0] count;
    logic [3:0] hold_limit;
    logic       counting;

    // Synchronise the power-down release
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign counting = release_sync[1] & hold;

    // Clamp short holds to the bias start-up time
    assign hold_limit = (hold_cycles < SHORTEST_HOLD) ? SHORTEST_HOLD : hold_cycles;

    // Count chop cycles, then release the filter
    // The compare is against the live limit with >=, so a limit lowered
    // below the count ends the hold on the next edge instead of waiting for
    // the count to wrap. The count stops with hold, so it never passes 15.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= 4'd0;
            hold  <= 1'b1;
        end else if (counting) begin
            count <= count + 4'd1;
            if (count + 4'd1 >= hold_limit)
                hold <= 1'b0;
        end
    end

    assign ready = ~hold;

endmodule
