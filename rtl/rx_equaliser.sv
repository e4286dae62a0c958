// FFE, look-ahead DFE and slicer

module rx_equaliser (
    input  logic        [16:0][4:0]  x,
    input  logic signed [4:0]        x_previous,
    input  logic        [1:0]        a_previous,
    input  logic        [9:0]        c_pre,
    input  logic        [8:0]        c_main,
    input  logic        [9:0]        c_post,
    input  logic        [13:0]       c_dc,
    input  logic        [11:0]       h,
    output logic        [15:0][15:0] z,
    output logic        [15:0][1:0]  a,
    output logic        [15:0][5:0]  coarse_error,
    output logic signed [5:0]        vote_pre,
    output logic signed [5:0]        vote_main,
    output logic signed [5:0]        vote_post,
    output logic signed [5:0]        vote_h,
    output logic        [3:0][3:0]   vote_offset,
    output logic        [3:0][3:0]   vote_gain
);

    // sample neighbours
    logic signed [4:0] x_now  [16];
    logic signed [4:0] x_next [16];
    logic signed [4:0] x_last [16];

    always_comb begin
        for (int n = 0; n < 16; n++) begin
            x_now[n]  = $signed(x[n]);
            x_next[n] = $signed(x[n+1]);
            x_last[n] = (n == 0) ? x_previous : $signed(x[n-1]);
        end
    end

    // Each tap times the odd magnitudes 1, 3, .. 15, made once a word. A symbol then picks
    // its product from the table and negates it, which costs far less than 48 multipliers.
    logic signed [14:0] tap [3];
    logic signed [14:0] product [3][8];

    assign tap[0] = 15'($signed(c_pre));
    assign tap[1] = 15'($signed({1'b0, c_main}));
    assign tap[2] = 15'($signed(c_post));

    function automatic logic signed [14:0] multiple(input logic signed [14:0] value, input int m);
        case (m)
            0:       multiple = value;
            1:       multiple = (value <<< 1) + value;
            2:       multiple = (value <<< 2) + value;
            3:       multiple = (value <<< 3) - value;
            4:       multiple = (value <<< 3) + value;
            5:       multiple = (value <<< 3) + (value <<< 1) + value;
            6:       multiple = (value <<< 4) - (value <<< 1) - value;
            default: multiple = (value <<< 4) - value;
        endcase
    endfunction

    always_comb begin
        for (int t = 0; t < 3; t++)
            for (int m = 0; m < 8; m++)
                product[t][m] = multiple(tap[t], m);
    end

    // magnitude index of an odd sample from its upper bits
    function automatic logic [2:0] index(input logic [3:0] upper);
        index = upper[3] ? ~upper[2:0] : upper[2:0];
    endfunction

    // FFE, each negation's +1 gathered into one small term
    logic signed [15:0] y [16];
    logic signed [14:0] part_pre, part_main, part_post;
    logic        [1:0]  negations;
    logic signed [15:0] dc_term;

    assign dc_term = 16'($signed(c_dc));

    always_comb begin
        for (int n = 0; n < 16; n++) begin
            part_pre  = product[0][index(x_next[n][4:1])];
            part_main = product[1][index(x_now[n][4:1])];
            part_post = product[2][index(x_last[n][4:1])];
            if (x_next[n][4]) part_pre  = ~part_pre;
            if (x_now[n][4])  part_main = ~part_main;
            if (x_last[n][4]) part_post = ~part_post;
            if (x_last[n] == 5'sd0) part_post = '0;
            negations = 2'(x_next[n][4]) + 2'(x_now[n][4]) + 2'(x_last[n][4]);
            y[n] = 16'(part_pre) + 16'(part_main) + 16'(part_post) + dc_term +
                   $signed({14'd0, negations});
        end
    end

    // Slice at -2048, 0 and 2048 from the sign and bits 14 to 11, so no comparator is built.
    function automatic logic [1:0] slice(input logic [4:0] upper);
        slice[1] = !upper[4];
        slice[0] = upper[4] ? &upper[3:0] : |upper[3:0];
    endfunction

    // four candidates a symbol, one for each previous decision
    logic signed [15:0] h_wide, h_triple;
    logic signed [15:0] candidate [16][4];
    logic        [1:0]  decision  [16][4];

    assign h_wide   = 16'($signed(h));
    assign h_triple = h_wide + (h_wide <<< 1);

    always_comb begin
        for (int n = 0; n < 16; n++) begin
            candidate[n][0] = y[n] + h_triple;
            candidate[n][1] = y[n] + h_wide;
            candidate[n][2] = y[n] - h_wide;
            candidate[n][3] = y[n] - h_triple;
            for (int m = 0; m < 4; m++)
                decision[n][m] = slice(candidate[n][m][15:11]);
        end
    end

    // pick along the word
    logic [1:0] prior   [16];
    logic [1:0] decided [16];
    logic [1:0] chain;

    always_comb begin
        chain = a_previous;
        for (int n = 0; n < 16; n++) begin
            prior[n]   = chain;
            decided[n] = decision[n][chain];
            chain      = decided[n];
            a[n]       = decided[n];
            z[n]       = candidate[n][prior[n]];
        end
    end

    // error against the level target
    logic signed [15:0] error [16];
    logic        [1:0]  error_sign [16];
    logic        [15:0] chosen;

    always_comb begin
        for (int n = 0; n < 16; n++) begin
            chosen = z[n];
            case (decided[n])
                2'd0:    error[n] = {chosen[15:10] + 6'd3, chosen[9:0]};
                2'd1:    error[n] = {chosen[15:10] + 6'd1, chosen[9:0]};
                2'd2:    error[n] = {chosen[15:10] - 6'd1, chosen[9:0]};
                default: error[n] = {chosen[15:10] - 6'd3, chosen[9:0]};
            endcase
            error_sign[n] = (error[n] == 16'sd0) ? 2'b00 : (error[n] < 16'sd0) ? 2'b11 : 2'b01;
        end
    end

    // error in steps of 64, limited to -32 .. 31 for the peaking score
    always_comb begin
        for (int n = 0; n < 16; n++) begin
            if (error[n][15:11] == 5'b00000 || error[n][15:11] == 5'b11111)
                coarse_error[n] = error[n][11:6];
            else
                coarse_error[n] = error[n][15] ? 6'b100000 : 6'b011111;
        end
    end

    // sign-sign votes
    function automatic logic signed [5:0] vote(input logic [1:0] sign_e, input logic negative);
        if (sign_e == 2'b00)           vote = 6'sd0;
        else if (sign_e[1] ^ negative) vote = -6'sd1;
        else                           vote = 6'sd1;
    endfunction

    // The sample ahead of the first word after reset is 0 and gets no vote.
    logic first_zero;
    assign first_zero = (x_previous == 5'sd0);

    always_comb begin
        vote_pre  = '0;
        vote_main = '0;
        vote_post = '0;
        vote_h    = '0;
        for (int n = 0; n < 16; n++) begin
            vote_pre  = vote_pre  + vote(error_sign[n], x_next[n][4]);
            vote_main = vote_main + vote(error_sign[n], x_now[n][4]);
            if (!(n == 0 && first_zero))
                vote_post = vote_post + vote(error_sign[n], x_last[n][4]);
            vote_h    = vote_h    + vote(error_sign[n], ~prior[n][1]);
        end
    end

    // Trim votes skip a symbol whose error is less than 16 from its level. Such a symbol keeps
    // its code under a trim step, and its sign is set by the taps' last one-step dither.
    localparam logic signed [15:0] TRIM_ZONE = 16'sd16;
    logic [1:0] trim_sign [16];

    always_comb begin
        for (int n = 0; n < 16; n++)
            trim_sign[n] = (error[n] < TRIM_ZONE && error[n] > -TRIM_ZONE) ? 2'b00 : error_sign[n];
    end

    // votes of each sub-ADC
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            vote_offset[k] = '0;
            vote_gain[k]   = '0;
            for (int i = 0; i < 4; i++) begin
                vote_offset[k] = vote_offset[k] + 4'(vote(trim_sign[k + 4*i], 1'b0));
                vote_gain[k]   = vote_gain[k]   + 4'(vote(trim_sign[k + 4*i], ~decided[k + 4*i][1]));
            end
        end
    end

endmodule
