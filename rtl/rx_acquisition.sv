// Decision-free acquisition

module rx_acquisition (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             enable,
    input  logic             first,
    input  logic [15:0][4:0] x,
    output logic [3:0][5:0]  offset,
    output logic [3:0][6:0]  gain,
    output logic [3:0]       out_of_range,
    output logic [8:0]       c_main
);

    // sums of x and |x| for each sub-ADC
    logic signed [13:0] sum   [4];
    logic        [12:0] level [4];
    logic signed [13:0] total_sum   [4];
    logic        [12:0] total_level [4];

    logic signed [4:0] sample [16];
    logic        [3:0] magnitude [16];

    always_comb begin
        for (int n = 0; n < 16; n++) begin
            sample[n]    = $signed(x[n]);
            magnitude[n] = 4'(sample[n] < 0 ? -sample[n] : sample[n]);
        end
    end

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            total_sum[k]   = first ? '0 : sum[k];
            total_level[k] = first ? '0 : level[k];
            for (int i = 0; i < 4; i++) begin
                total_sum[k]   = total_sum[k] + 14'(sample[k + 4*i]);
                total_level[k] = total_level[k] + 13'(magnitude[k + 4*i]);
            end
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            for (int k = 0; k < 4; k++) begin
                sum[k]   <= '0;
                level[k] <= '0;
            end
        end else if (enable) begin
            for (int k = 0; k < 4; k++) begin
                sum[k]   <= total_sum[k];
                level[k] <= total_level[k];
            end
        end
    end

    // Long division for a quotient known to lie below 2^bits. The sequencer takes the
    // results in the word that ends the acquisition, so it is one combinational block.
    function automatic logic [8:0] divide(input logic [27:0] numerator,
                                          input logic [17:0] denominator,
                                          input int          bits);
        logic [18:0] partial;
        divide  = '0;
        partial = 19'(numerator >> bits);
        for (int i = 8; i >= 0; i--) begin
            if (i < bits) begin
                partial = {partial[17:0], numerator[i]};
                if (partial >= 19'(denominator)) begin
                    partial   = partial - 19'(denominator);
                    divide[i] = 1'b1;
                end
            end
        end
    endfunction

    // offset in trim steps: round of the mean x times 8/508
    logic signed [21:0] offset_scaled [4];
    logic signed [8:0]  offset_estimate [4];

    // gain against the mean of the four
    logic [14:0] level_all;
    logic [17:0] gain_denominator;
    logic signed [28:0] gain_numerator [4];

    // main tap for a mean |y| of 2048
    logic [16:0] main_denominator;
    logic [23:0] main_numerator;

    always_comb begin
        level_all = 15'(total_level[0]) + 15'(total_level[1]) + 15'(total_level[2]) +
                    15'(total_level[3]);
        gain_denominator = 18'(level_all) * 18'd6;
        main_denominator = 17'(level_all) << 1;
        main_numerator   = 24'd8323072 + 24'(level_all);

        for (int k = 0; k < 4; k++) begin
            offset_scaled[k]   = 22'(total_sum[k]) * 22'sd129 + 22'sd4096;
            offset_estimate[k] = 9'(offset_scaled[k] >>> 13);
            out_of_range[k]    = 1'b0;
            if (offset_estimate[k] > 9'sd31) begin
                offset[k] = 6'sd31;
                out_of_range[k] = 1'b1;
            end else if (offset_estimate[k] < -9'sd32) begin
                offset[k] = -6'sd32;
                out_of_range[k] = 1'b1;
            end else begin
                offset[k] = 6'(offset_estimate[k]);
            end

            // 64 + floor((2000 (4 M_k - M) + 3 M) / 6 M) = floor((8000 M_k - 1613 M) / 6 M)
            gain_numerator[k] = 29'sd8000 * $signed(29'(total_level[k])) -
                                29'sd1613 * $signed(29'(level_all));
            if (level_all == '0) begin
                gain[k] = 7'd64;
                out_of_range[k] = 1'b1;
            end else if (gain_numerator[k] < 29'sd0) begin
                gain[k] = 7'd0;
                out_of_range[k] = 1'b1;
            end else if ((gain_numerator[k] >>> 7) >= 29'(gain_denominator)) begin
                gain[k] = 7'd127;
                out_of_range[k] = 1'b1;
            end else begin
                gain[k] = 7'(divide(28'(gain_numerator[k]), gain_denominator, 7));
            end
        end

        if (level_all == '0 || (main_numerator >> 9) >= 24'(main_denominator))
            c_main = 9'd511;
        else
            c_main = divide(28'(main_numerator), 18'(main_denominator), 9);
    end

endmodule
