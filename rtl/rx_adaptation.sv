// Sign-sign adaptation

module rx_adaptation (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              enable,
    input  logic              active,
    input  logic              restart,
    input  logic              locked,
    input  logic signed [5:0] vote_pre,
    input  logic signed [5:0] vote_main,
    input  logic signed [5:0] vote_post,
    input  logic signed [5:0] vote_h,
    input  logic [3:0][3:0]   vote_offset,
    input  logic [3:0][3:0]   vote_gain,
    input  logic [7:0]        threshold,
    input  logic [9:0]        c_pre,
    input  logic [8:0]        c_main,
    input  logic [9:0]        c_post,
    input  logic [11:0]       h,
    input  logic [3:0][5:0]   offset,
    input  logic [3:0][6:0]   gain,
    output logic              window_end,
    output logic [9:0]        next_pre,
    output logic [8:0]        next_main,
    output logic [9:0]        next_post,
    output logic [11:0]       next_h,
    output logic [3:0][5:0]   next_offset,
    output logic [3:0][6:0]   next_gain,
    output logic [3:0]        out_of_range
);

    // window position, correction count, gear and vote sums
    // The trims' votes run over four windows, 256 samples of each sub-ADC, because a window
    // holds only 64 and D = 32 would then ask three quarters of them to agree.
    // On lock the trims shift to a middle gear of 16 windows (1,024 samples) for 64 windows,
    // then to a slow gear of 64 windows (4,096 samples). Every gear steps an offset past
    // 12.5 % of its samples. The fast gear steps a gain past an excess of 6.25 % over the mean
    // of the four (2 D), and the middle and slow gears past twice that share (16 D and 64 D),
    // so they hold a gain where the fast gear left it and do not take up, at one code every
    // 4,096 or 16,384 symbols, a search that belongs to the fast gear.
    logic [3:0] position;
    logic [5:0] correction_windows;
    logic [6:0] locked_windows;
    logic       middle, slow;
    logic       correction_end;
    logic signed [9:0]  sum_pre, sum_main, sum_post, sum_h;
    logic signed [13:0] sum_offset [4];
    logic signed [13:0] sum_gain   [4];

    // add this word
    logic signed [9:0]  total_pre, total_main, total_post, total_h;
    logic signed [13:0] total_offset [4];
    logic signed [13:0] total_gain   [4];

    always_comb begin
        total_pre  = sum_pre  + 10'(vote_pre);
        total_main = sum_main + 10'(vote_main);
        total_post = sum_post + 10'(vote_post);
        total_h    = sum_h    + 10'(vote_h);
        for (int k = 0; k < 4; k++) begin
            total_offset[k] = sum_offset[k] + 14'($signed(vote_offset[k]));
            total_gain[k]   = sum_gain[k]   + 14'($signed(vote_gain[k]));
        end
    end

    assign window_end     = enable && active && position == 4'd15;
    assign middle         = locked && !locked_windows[6];
    assign slow           = locked && locked_windows[6];
    assign correction_end = slow   ? correction_windows == 6'd63 :
                            middle ? correction_windows[3:0] == 4'd15 : correction_windows[1:0] == 2'd3;

    // accumulate over the window
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            position <= '0;
            correction_windows <= '0;
            locked_windows     <= '0;
            sum_pre  <= '0;
            sum_main <= '0;
            sum_post <= '0;
            sum_h    <= '0;
            for (int k = 0; k < 4; k++) begin
                sum_offset[k] <= '0;
                sum_gain[k]   <= '0;
            end
        end else if (enable) begin
            if (!locked)
                locked_windows <= '0;
            else if (active && position == 4'd15 && !locked_windows[6])
                locked_windows <= locked_windows + 7'd1;

            if (restart || (active && position == 4'd15)) begin
                position <= '0;
                correction_windows <= (restart || correction_end) ? 6'd0 : correction_windows + 6'd1;
                sum_pre  <= '0;
                sum_main <= '0;
                sum_post <= '0;
                sum_h    <= '0;
                for (int k = 0; k < 4; k++) begin
                    sum_offset[k] <= (restart || correction_end) ? 14'sd0 : total_offset[k];
                    sum_gain[k]   <= (restart || correction_end) ? 14'sd0 : total_gain[k];
                end
            end else if (active) begin
                position <= position + 4'd1;
                sum_pre  <= total_pre;
                sum_main <= total_main;
                sum_post <= total_post;
                sum_h    <= total_h;
                for (int k = 0; k < 4; k++) begin
                    sum_offset[k] <= total_offset[k];
                    sum_gain[k]   <= total_gain[k];
                end
            end
        end
    end

    // compare against the threshold
    logic signed [17:0] limit, limit_offset, limit_gain;
    assign limit        = 18'($signed({1'b0, threshold}));
    assign limit_offset = slow ? limit <<< 4 : middle ? limit <<< 2 : limit;
    assign limit_gain   = slow ? limit <<< 6 : middle ? limit <<< 4 : limit <<< 1;

    function automatic logic signed [1:0] direction(input logic signed [17:0] value,
                                                    input logic signed [17:0] bound);
        if (value > bound)       direction = 2'sd1;
        else if (value < -bound) direction = -2'sd1;
        else                     direction = 2'sd0;
    endfunction

    // step the taps against their votes
    logic signed [12:0] stepped_pre, stepped_main, stepped_post, stepped_h;

    always_comb begin
        stepped_pre  = 13'($signed(c_pre)) - 13'(direction(18'(total_pre), limit));
        stepped_main = 13'($signed({1'b0, c_main})) - 13'(direction(18'(total_main), limit));
        stepped_post = 13'($signed(c_post)) - 13'(direction(18'(total_post), limit));
        stepped_h    = 13'($signed(h)) + 13'(direction(18'(total_h), limit)) * 13'sd8;

        next_pre  = (stepped_pre  > 13'sd255)  ? 10'sd255  : 10'(stepped_pre);
        next_main = (stepped_main > 13'sd511)  ? 9'd511    :
                    (stepped_main < 13'sd0)    ? 9'd0      : 9'(stepped_main);
        next_post = (stepped_post > 13'sd255)  ? 10'sd255  : 10'(stepped_post);
        if (stepped_pre < -13'sd256)  next_pre  = -10'sd256;
        if (stepped_post < -13'sd256) next_post = -10'sd256;
        next_h    = (stepped_h > 13'sd2047)  ? 12'sd2047  :
                    (stepped_h < -13'sd2047) ? -12'sd2047 : 12'(stepped_h);
    end

    // step the trims, holding at the end codes
    logic signed [17:0] gain_common;
    logic signed [17:0] gain_excess [4];
    logic signed [1:0]  offset_step [4];
    logic signed [1:0]  gain_step   [4];
    logic signed [7:0]  offset_wanted [4];
    logic signed [8:0]  gain_wanted   [4];

    always_comb begin
        gain_common = 18'(total_gain[0]) + 18'(total_gain[1]) + 18'(total_gain[2]) +
                      18'(total_gain[3]);
        for (int k = 0; k < 4; k++) begin
            gain_excess[k]   = (18'(total_gain[k]) <<< 2) - gain_common;
            offset_step[k]   = correction_end ? direction(18'(total_offset[k]), limit_offset) : 2'sd0;
            gain_step[k]     = correction_end ? direction(gain_excess[k], limit_gain) : 2'sd0;
            offset_wanted[k] = 8'($signed(offset[k])) + 8'(offset_step[k]);
            gain_wanted[k]   = $signed({2'b00, gain[k]}) + 9'(gain_step[k]);

            out_of_range[k] = 1'b0;
            next_offset[k]  = offset[k];
            next_gain[k]    = gain[k];
            if (offset_wanted[k] > 8'sd31 || offset_wanted[k] < -8'sd32)
                out_of_range[k] = 1'b1;
            else
                next_offset[k] = 6'(offset_wanted[k]);
            if (gain_wanted[k] > 9'sd127 || gain_wanted[k] < 9'sd0)
                out_of_range[k] = 1'b1;
            else
                next_gain[k] = 7'(gain_wanted[k]);
        end
    end

endmodule
