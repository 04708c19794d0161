// Wake-up sequencer

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] hold_cycles,
    output logic       hold,
    output logic       ready
);

    logic [1:0] release_sync;
    logic [3:0] count;
    logic       counting;

    // Synchronise the power-down release
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign counting = release_sync[1] & hold;

    // Count chop cycles, then release the filter
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count <= 4'd0;
            hold  <= 1'b1;
        end else if (counting) begin
            count <= count + 4'd1;
            if (count + 4'd1 == hold_cycles)
                hold <= 1'b0;
        end
    end

    assign ready = ~hold;

endmodule
