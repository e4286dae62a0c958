// Sub-ADC capture

module rx_capture (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [15:1] therm,
    output logic [3:0]  code
);

    logic [15:1] held;

    // capture the comparator latches
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) held <= '0;
        else          held <= therm;
    end

    // remove single bubbles by a majority of three neighbours
    logic [16:0] padded;
    logic [15:1] corrected;
    assign padded = {1'b0, held, 1'b1};

    always_comb begin
        for (int j = 1; j <= 15; j++)
            corrected[j] = (padded[j-1] & padded[j]) | (padded[j] & padded[j+1]) |
                           (padded[j-1] & padded[j+1]);
    end

    // count the ones
    always_comb begin
        code = '0;
        for (int j = 1; j <= 15; j++)
            code = code + 4'(corrected[j]);
    end

endmodule
