// PRBS7 checker

module rx_prbs_checker (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             enable,
    input  logic             active,
    input  logic             clear,
    input  logic             invert,
    input  logic [15:0][1:0] a,
    output logic             in_sync,
    output logic [31:0]      errors,
    output logic [31:0]      bits
);

    // history[6] is the oldest received bit and history[0] the newest
    logic [6:0] history;
    logic [4:0] run;

    logic [6:0]  next_history;
    logic [4:0]  next_run;
    logic        next_sync;
    logic [5:0]  word_errors;
    logic [5:0]  word_bits;
    logic [31:0] received;
    logic        right;

    // Gray code, MSB first, of the decisions taken as 3 - a when the polarity is inverted
    logic [1:0] level;

    always_comb begin
        for (int n = 0; n < 16; n++) begin
            level = a[n] ^ {2{invert}};
            received[31 - 2*n] = level[1];
            received[30 - 2*n] = level[1] ^ level[0];
        end
    end

    // predict each bit from x^7 + x^6 + 1
    always_comb begin
        next_history = history;
        next_run     = run;
        next_sync    = in_sync;
        word_errors  = '0;
        word_bits    = '0;
        for (int i = 31; i >= 0; i--) begin
            // PRBS7 never holds seven zeros in a row, so a dead input that reads all zeros is
            // wrong although each bit matches its prediction.
            right = received[i] == (next_history[6] ^ next_history[5])
                && {next_history[5:0], received[i]} != 7'd0;
            if (next_sync) begin
                word_bits   = word_bits + 6'd1;
                word_errors = word_errors + 6'(!right);
            end else if (right) begin
                next_run = next_run + 5'd1;
                if (next_run == 5'd16) next_sync = 1'b1;
            end else begin
                next_run = '0;
            end
            next_history = {next_history[5:0], received[i]};
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            history <= '0;
            run     <= '0;
            in_sync <= 1'b0;
            errors  <= '0;
            bits    <= '0;
        end else if (enable && !active) begin
            history <= '0;
            run     <= '0;
            in_sync <= 1'b0;
            if (clear) begin
                errors <= '0;
                bits   <= '0;
            end
        end else if (enable) begin
            history <= next_history;
            run     <= next_run;
            in_sync <= next_sync;

            // Clear restarts the counts and keeps the sync, so counting goes on from the next word.
            if (clear) begin
                errors <= '0;
                bits   <= '0;
            end else begin
                errors <= errors + 32'(word_errors);
                bits   <= bits + 32'(word_bits);
            end
        end else if (clear) begin
            errors <= '0;
            bits   <= '0;
        end
    end

endmodule
