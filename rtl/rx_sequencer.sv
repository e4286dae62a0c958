// Receiver sequencer

module rx_sequencer (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               start,
    input  logic               warm,
    input  logic               override_peak,
    input  logic               override_trims,
    input  logic               override_taps,
    input  logic               clear,
    input  logic [9:0]         timeout_windows,
    input  logic               invert,
    input  logic               prbs_sync,

    input  logic [1:0]         peak,
    input  logic [3:0][5:0]    offset,
    input  logic [3:0][6:0]    gain,
    input  logic [9:0]         c_pre,
    input  logic [8:0]         c_main,
    input  logic [9:0]         c_post,
    input  logic [11:0]        h,

    input  logic               window_end,
    input  logic [9:0]         adapted_pre,
    input  logic [8:0]         adapted_main,
    input  logic [9:0]         adapted_post,
    input  logic [11:0]        adapted_h,
    input  logic [3:0][5:0]    adapted_offset,
    input  logic [3:0][6:0]    adapted_gain,
    input  logic [3:0]         adapted_out_of_range,

    input  logic [3:0][5:0]    acquired_offset,
    input  logic [3:0][6:0]    acquired_gain,
    input  logic [3:0]         acquired_out_of_range,
    input  logic [8:0]         acquired_main,

    input  logic [15:0][5:0]   coarse_error,
    input  logic [15:0][1:0]   a,

    output logic [3:0]         state,
    output logic               acquire_enable,
    output logic               acquire_first,
    output logic               adapt_active,
    output logic               adapt_restart,
    output logic               check_active,

    output logic               load_peak,
    output logic [1:0]         peak_value,
    output logic               load_trims,
    output logic [3:0][5:0]    offset_value,
    output logic [3:0][6:0]    gain_value,
    output logic               load_taps,
    output logic [9:0]         pre_value,
    output logic [8:0]         main_value,
    output logic [9:0]         post_value,
    output logic [11:0]        h_value,

    output logic               load_invert,
    output logic               invert_value,

    output logic [3:0]         range_flags,
    output logic               timeout_flag,
    output logic               occupancy_flag,
    output logic               sync_flag,
    output logic [15:0]        lock_words
);

    localparam logic [3:0] RESET   = 4'd0;
    localparam logic [3:0] SETTLE  = 4'd1;
    localparam logic [3:0] SEARCH  = 4'd2;
    localparam logic [3:0] ACQUIRE = 4'd3;
    localparam logic [3:0] TRAIN   = 4'd4;
    localparam logic [3:0] LOCK    = 4'd5;
    localparam logic [3:0] CHECK   = 4'd6;

    localparam logic [5:0] OFFSET_HIGH = 6'd31;
    localparam logic [5:0] OFFSET_LOW  = 6'b100000;

    localparam logic [1:0] WAIT  = 2'd0;
    localparam logic [1:0] ACQ   = 2'd1;
    localparam logic [1:0] SCORE = 2'd2;

    logic        warm_run;
    logic [1:0]  step;
    logic [7:0]  count;
    logic [1:0]  trial;
    logic [1:0]  best;
    logic [16:0] best_score;
    logic [16:0] score;
    logic [9:0]  windows;
    logic [3:0][10:0] level_count;

    logic [3:0][5:0] snapshot_offset;
    logic [3:0][6:0] snapshot_gain;
    logic [9:0]  snapshot_pre;
    logic [8:0]  snapshot_main;
    logic [9:0]  snapshot_post;
    logic [11:0] snapshot_h;

    logic [3:0]  next_state;
    logic [1:0]  next_step;
    logic [7:0]  next_count;
    logic [1:0]  next_trial;
    logic [1:0]  next_best;
    logic [16:0] next_best_score;
    logic [16:0] score_total;
    logic [9:0]  next_windows;
    logic [3:0][10:0] level_total;
    logic        take_snapshot;
    logic        take_trim_snapshot;
    logic        set_timeout;
    logic        set_occupancy;
    logic [3:0]  set_range;
    logic        search_end;

    // adaptation steps taken at a window end
    logic            adapt_taps, adapt_trims;
    logic [3:0][5:0] stepped_offset;
    logic [3:0][6:0] stepped_gain;
    logic [9:0]      stepped_pre;
    logic [8:0]      stepped_main;
    logic [9:0]      stepped_post;
    logic [11:0]     stepped_h;

    // Decode these apart from the next-state block. That block reads the acquisition and
    // adaptation results that these enable, and a glitch on them there loops in Icarus.
    assign adapt_active   = (state == TRAIN || state == LOCK || state == CHECK) && !warm_run;
    assign acquire_enable = (state == SEARCH || state == ACQUIRE) && step == ACQ;
    assign acquire_first  = acquire_enable && count == 8'd0;
    assign check_active   = state == CHECK;

    always_comb begin
        adapt_taps   = adapt_active && window_end && !override_taps;
        adapt_trims  = adapt_active && window_end && !override_trims;

        stepped_pre    = adapt_taps ? adapted_pre : c_pre;
        stepped_main   = adapt_taps ? adapted_main : c_main;
        stepped_post   = adapt_taps ? adapted_post : c_post;
        stepped_h      = adapt_taps ? adapted_h : h;
        stepped_offset = adapt_trims ? adapted_offset : offset;
        stepped_gain   = adapt_trims ? adapted_gain : gain;
    end

    // Lock rule against the last checks. The taps step every window and are compared with
    // their values 8 windows before. The trims decide every fourth window and are compared with
    // their values 16 windows (four decisions) before, so that a trim still walking, which
    // steps at most of its decisions, fails the rule even when it skips one.
    function automatic logic close(input logic signed [13:0] now, input logic signed [13:0] then,
                                   input logic signed [13:0] limit);
        logic signed [13:0] change;
        change = now - then;
        close = change <= limit && change >= -limit;
    endfunction

    logic taps_still, trims_still;

    always_comb begin
        taps_still = close(14'($signed(stepped_pre)), 14'($signed(snapshot_pre)), 14'sd1) &&
                     close(14'($signed({1'b0, stepped_main})), 14'($signed({1'b0, snapshot_main})), 14'sd1) &&
                     close(14'($signed(stepped_post)), 14'($signed(snapshot_post)), 14'sd1) &&
                     close(14'($signed(stepped_h)), 14'($signed(snapshot_h)), 14'sd8);
        trims_still = 1'b1;
        for (int k = 0; k < 4; k++)
            trims_still = trims_still &&
                          close(14'($signed(stepped_offset[k])), 14'($signed(snapshot_offset[k])), 14'sd1) &&
                          close(14'($signed({1'b0, stepped_gain[k]})), 14'($signed({1'b0, snapshot_gain[k]})), 14'sd1);
    end

    // Score each symbol by the change of its coarse error since the last symbol of the same
    // sub-ADC and level. Each level's fixed quantisation error then cancels, and the offset
    // sweep makes the expected change equal to the change of the held value.
    logic              scoring;
    logic [15:0][5:0]  last_error, next_last_error;
    logic [15:0]       seen, next_seen;
    logic [3:0]        group;
    logic signed [6:0] change;
    logic [5:0]        change_size;
    logic [9:0]        word_score;

    assign scoring = state == SEARCH && step == SCORE;

    always_comb begin
        next_last_error = last_error;
        next_seen       = (count == 8'd0) ? '0 : seen;
        word_score      = '0;
        for (int n = 0; n < 16; n++) begin
            group       = {2'(n), a[n]};
            change      = 7'($signed(coarse_error[n])) - 7'($signed(next_last_error[group]));
            change_size = 6'(change[6] ? -change : change);
            if (next_seen[group]) word_score = word_score + 10'(change_size);
            next_last_error[group] = coarse_error[n];
            next_seen[group]       = 1'b1;
        end
    end

    // offset sweep over the score: up to +7, down to -8, then up to -1, four words a code
    logic [4:0] sweep_group;
    logic       sweep_up, sweep_hold;

    assign sweep_group = count[6:2];
    assign sweep_up    = sweep_group < 5'd7 || sweep_group > 5'd23;
    assign sweep_hold  = sweep_group == 5'd7 || sweep_group == 5'd23;

    // score and level counts including this word
    always_comb begin
        score_total = ((count == 8'd0) ? 17'd0 : score) + 17'(word_score);

        for (int level = 0; level < 4; level++) begin
            level_total[level] = (count == 8'd0) ? 11'd0 : level_count[level];
            for (int n = 0; n < 16; n++)
                level_total[level] = level_total[level] + 11'(a[n] == 2'(level));
        end
    end

    // next state and loads
    always_comb begin
        next_state      = state;
        next_step       = step;
        next_count      = count + 8'd1;
        next_trial      = trial;
        next_best       = best;
        next_best_score = best_score;
        next_windows    = windows;
        take_snapshot   = 1'b0;
        take_trim_snapshot = 1'b0;
        set_timeout     = 1'b0;
        set_occupancy   = 1'b0;
        set_range       = adapt_trims ? adapted_out_of_range : 4'd0;
        search_end      = 1'b0;

        adapt_restart   = 1'b0;

        load_peak    = 1'b0;
        peak_value   = peak;
        load_trims   = adapt_trims;
        offset_value = stepped_offset;
        gain_value   = stepped_gain;
        load_taps    = adapt_taps;
        pre_value    = stepped_pre;
        main_value   = stepped_main;
        post_value   = stepped_post;
        h_value      = stepped_h;

        case (state)
            RESET: begin
                next_count = '0;
                if (start) next_state = warm ? CHECK : SETTLE;
            end

            SETTLE: begin
                if (count == 8'd63) begin
                    next_count = '0;
                    next_step  = WAIT;
                    next_trial = 2'd0;
                    if (override_peak) begin
                        next_state = ACQUIRE;
                    end else begin
                        next_state = SEARCH;
                        load_peak  = 1'b1;
                        peak_value = 2'd0;
                    end
                end
            end

            SEARCH, ACQUIRE: begin
                case (step)
                    WAIT: begin
                        if (count == 8'd15) begin
                            next_step  = ACQ;
                            next_count = '0;
                        end
                    end

                    ACQ: begin
                        if (count == 8'd126) begin
                            if (!override_trims) begin
                                load_trims   = 1'b1;
                                offset_value = acquired_offset;
                                gain_value   = acquired_gain;
                                set_range    = acquired_out_of_range;
                            end
                            if (!override_taps) begin
                                load_taps  = 1'b1;
                                main_value = acquired_main;
                            end
                            next_count = '0;
                            if (state == SEARCH) begin
                                next_step = SCORE;
                            end else begin
                                next_state    = TRAIN;
                                next_step     = WAIT;
                                next_windows  = '0;
                                adapt_restart = 1'b1;
                                take_snapshot = 1'b1;
                                take_trim_snapshot = 1'b1;
                            end
                        end
                    end

                    default: begin
                        if (count[1:0] == 2'd3 && count != 8'd127 && !sweep_hold && !override_trims) begin
                            load_trims = 1'b1;
                            for (int k = 0; k < 4; k++) begin
                                if (sweep_up && offset[k] != OFFSET_HIGH)
                                    offset_value[k] = offset[k] + 6'd1;
                                if (!sweep_up && offset[k] != OFFSET_LOW)
                                    offset_value[k] = offset[k] - 6'd1;
                            end
                        end
                        if (count == 8'd127) begin
                            next_count = '0;
                            next_step  = WAIT;
                            if (trial == 2'd0 || score_total < best_score) begin
                                next_best       = trial;
                                next_best_score = score_total;
                            end
                            load_peak = 1'b1;
                            if (trial == 2'd3) begin
                                next_state = ACQUIRE;
                                peak_value = next_best;
                                search_end = 1'b1;
                            end else begin
                                next_trial = trial + 2'd1;
                                peak_value = trial + 2'd1;
                            end
                        end
                    end
                endcase
            end

            TRAIN: begin
                if (window_end) begin
                    next_windows = windows + 10'd1;
                    if (next_windows[3:0] == 4'd0 && taps_still && trims_still) begin
                        next_state = LOCK;
                        next_count = '0;
                    end else if (11'(next_windows) >= 11'(timeout_windows)) begin
                        next_state  = LOCK;
                        next_count  = '0;
                        set_timeout = 1'b1;
                    end
                    if (next_windows[2:0] == 3'd0) take_snapshot = 1'b1;
                    if (next_windows[3:0] == 4'd0) take_trim_snapshot = 1'b1;
                end
            end

            LOCK: begin
                if (count == 8'd63) begin
                    next_state    = CHECK;
                    next_count    = '0;
                    set_occupancy = level_total[0] < 11'd64 || level_total[1] < 11'd64 ||
                                    level_total[2] < 11'd64 || level_total[3] < 11'd64;
                end
            end

            default: next_count = '0;
        endcase

        // every trial and the acquisition start untrimmed, with only the main tap kept
        if ((next_state == SEARCH || next_state == ACQUIRE) && next_step == WAIT &&
            (next_state != state || step != WAIT)) begin
            if (!override_trims) begin
                load_trims   = 1'b1;
                offset_value = '0;
                gain_value   = {4{7'd64}};
            end
            if (!override_taps) begin
                load_taps  = 1'b1;
                pre_value  = '0;
                post_value = '0;
                h_value    = '0;
            end
        end
    end

    // registers
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state          <= RESET;
            step           <= WAIT;
            count          <= '0;
            trial          <= '0;
            best           <= '0;
            best_score     <= '0;
            score          <= '0;
            last_error     <= '0;
            seen           <= '0;
            windows        <= '0;
            level_count    <= '0;
            warm_run       <= 1'b0;
            lock_words     <= '0;
            snapshot_offset <= '0;
            snapshot_gain  <= {4{7'd64}};
            snapshot_pre   <= '0;
            snapshot_main  <= 9'd256;
            snapshot_post  <= '0;
            snapshot_h     <= '0;
        end else if (enable) begin
            state       <= next_state;
            step        <= next_step;
            count       <= next_count;
            trial       <= next_trial;
            best        <= next_best;
            best_score  <= next_best_score;
            score       <= score_total;
            if (scoring) begin
                last_error <= next_last_error;
                seen       <= next_seen;
            end
            windows     <= next_windows;
            level_count <= level_total;
            if (state == RESET && start && warm) warm_run <= 1'b1;
            if ((state == SETTLE || state == SEARCH || state == ACQUIRE || state == TRAIN) &&
                lock_words != 16'hffff)
                lock_words <= lock_words + 16'd1;
            if (take_trim_snapshot) begin
                snapshot_offset <= offset_value;
                snapshot_gain   <= gain_value;
            end
            if (take_snapshot) begin
                snapshot_pre    <= pre_value;
                snapshot_main   <= main_value;
                snapshot_post   <= post_value;
                snapshot_h      <= h_value;
            end
        end
    end

    // Hunt for the polarity in CHECK. After 64 words without the checker's sync the
    // polarity is inverted once, and after 64 more the sync flag is raised.
    logic [5:0] hunt_count;
    logic       hunt_flipped;
    logic       hunt_end;
    logic       set_sync;

    assign hunt_end     = enable && state == CHECK && !prbs_sync && !sync_flag && hunt_count == 6'd63;
    assign load_invert  = hunt_end && !hunt_flipped;
    assign invert_value = !invert;
    assign set_sync     = hunt_end && hunt_flipped;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            hunt_count   <= '0;
            hunt_flipped <= 1'b0;
        end else if (clear) begin
            hunt_count   <= '0;
            hunt_flipped <= 1'b0;
        end else if (enable) begin
            if (state != CHECK) begin
                hunt_count   <= '0;
                hunt_flipped <= 1'b0;
            end else if (!prbs_sync && !sync_flag) begin
                hunt_count <= hunt_count + 6'd1;
                if (hunt_end) hunt_flipped <= 1'b1;
            end
        end
    end

    // sticky flags, a flag raised in the same word as a clear is kept
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            range_flags    <= '0;
            timeout_flag   <= 1'b0;
            occupancy_flag <= 1'b0;
            sync_flag      <= 1'b0;
        end else begin
            range_flags    <= ((clear || (enable && search_end)) ? 4'd0 : range_flags) |
                              (enable ? set_range : 4'd0);
            timeout_flag   <= (clear ? 1'b0 : timeout_flag) | (enable && set_timeout);
            occupancy_flag <= (clear ? 1'b0 : occupancy_flag) | (enable && set_occupancy);
            sync_flag      <= (clear ? 1'b0 : sync_flag) | set_sync;
        end
    end

endmodule
