// Reset synchroniser

module rx_reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic synced_n
);

    logic [1:0] stages;

    // assert at once, release on the second edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) stages <= 2'b00;
        else          stages <= {stages[0], 1'b1};
    end

    assign synced_n = stages[1];

endmodule
