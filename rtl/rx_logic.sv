// Seaglass-rx logic

// The reset values below are the register defaults. A simulation can start warm by
// overriding them (control 5'b00011 with stored codes) instead of writing the bus.
module rx_logic #(
    parameter logic [4:0]      RESET_CONTROL = 5'd0,
    parameter logic            RESET_INVERT  = 1'b0,
    parameter logic [1:0]      RESET_PEAK    = 2'd0,
    parameter logic [5:0]      RESET_PHASE   = 6'd0,
    parameter logic [23:0]      RESET_OFFSET  = 24'd0,
    parameter logic [27:0]      RESET_GAIN    = {4{7'd64}},
    parameter logic [9:0]      RESET_C_PRE   = 10'd0,
    parameter logic [8:0]      RESET_C_MAIN  = 9'd256,
    parameter logic [9:0]      RESET_C_POST  = 10'd0,
    parameter logic [13:0]     RESET_C_DC    = 14'd0,
    parameter logic [11:0]     RESET_H       = 12'd0
) (
    input  logic [3:0]   ph,
    input  logic         reset_n,
    input  logic [15:1]  therm0,
    input  logic [15:1]  therm1,
    input  logic [15:1]  therm2,
    input  logic [15:1]  therm3,
    input  logic [7:0]   bus_addr,
    input  logic [15:0]  bus_wdata,
    input  logic         bus_write,
    output logic [15:0]  bus_rdata,
    output logic         word_clock,
    output logic [1:0]   peak,
    output logic [151:0] trim_lines,
    output logic [5:0]   phase_code,
    output logic [3:0]   state,
    output logic [7:0]   flags,
    output logic         lock
);

    // reset release in each clock domain
    logic [3:0] reset_ph_n;
    logic       reset_word_n;

    for (genvar p = 0; p < 4; p++) begin : phase_reset
        rx_reset_sync sync (.clock(ph[p]), .reset_n, .synced_n(reset_ph_n[p]));
    end

    rx_reset_sync word_reset (.clock(word_clock), .reset_n, .synced_n(reset_word_n));

    // capture sub-ADC k on ph k+1
    logic [3:0] code [4];

    rx_capture capture0 (.clock(ph[1]), .reset_n(reset_ph_n[1]), .therm(therm0), .code(code[0]));
    rx_capture capture1 (.clock(ph[2]), .reset_n(reset_ph_n[2]), .therm(therm1), .code(code[1]));
    rx_capture capture2 (.clock(ph[3]), .reset_n(reset_ph_n[3]), .therm(therm2), .code(code[2]));
    rx_capture capture3 (.clock(ph[0]), .reset_n(reset_ph_n[0]), .therm(therm3), .code(code[3]));

    // assemble words of 16 symbols
    logic [16:0][3:0] word;

    rx_retime retime (
        .ph0(ph[0]), .ph1(ph[1]),
        .reset_ph0_n(reset_ph_n[0]), .reset_ph1_n(reset_ph_n[1]),
        .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]),
        .word_clock, .word
    );

    // take the word into the word clock
    logic [16:0][3:0] frame;
    logic             valid;
    logic [31:0]      word_index;

    always_ff @(posedge word_clock or negedge reset_word_n) begin
        if (!reset_word_n) begin
            frame <= '0;
            valid <= 1'b0;
        end else begin
            frame <= word;
            valid <= 1'b1;
        end
    end

    // x = 2 code - 15
    logic [16:0][4:0] x;

    for (genvar n = 0; n < 17; n++) begin : sample
        assign x[n] = {~frame[n][3], frame[n][2:0], 1'b1};
    end

    // registers
    logic            start, warm, override_peak, override_trims, override_taps, clear, invert;
    logic [3:0][5:0] offset;
    logic [3:0][6:0] gain;
    logic [9:0]      c_pre, c_post;
    logic [8:0]      c_main;
    logic [13:0]     c_dc;
    logic [11:0]     h;
    logic [7:0]      threshold;
    logic [9:0]      timeout_windows;

    logic            load_peak, load_trims, load_taps, load_invert, invert_value;
    logic [1:0]      peak_value;
    logic [3:0][5:0] offset_value;
    logic [3:0][6:0] gain_value;
    logic [9:0]      pre_value, post_value;
    logic [8:0]      main_value;
    logic [11:0]     h_value;

    logic [3:0]      range_flags;
    logic            timeout_flag, occupancy_flag, prbs_sync, sync_flag;
    logic [31:0]     errors, bits;
    logic [15:0]     lock_words;

    rx_registers #(
        .RESET_CONTROL(RESET_CONTROL), .RESET_INVERT(RESET_INVERT), .RESET_PEAK(RESET_PEAK),
        .RESET_PHASE(RESET_PHASE),
        .RESET_OFFSET(RESET_OFFSET), .RESET_GAIN(RESET_GAIN), .RESET_C_PRE(RESET_C_PRE),
        .RESET_C_MAIN(RESET_C_MAIN), .RESET_C_POST(RESET_C_POST), .RESET_C_DC(RESET_C_DC),
        .RESET_H(RESET_H)
    ) registers (
        .clock(word_clock), .reset_n(reset_word_n),
        .bus_addr, .bus_wdata, .bus_write, .bus_rdata,
        .load_peak, .peak_value, .load_trims, .offset_value, .gain_value,
        .load_taps, .pre_value, .main_value, .post_value, .h_value, .load_invert, .invert_value,
        .state, .range_flags, .timeout_flag, .occupancy_flag, .prbs_sync, .sync_flag,
        .errors, .bits, .lock_words,
        .start, .warm, .override_peak, .override_trims, .override_taps, .clear, .invert,
        .peak, .phase(phase_code), .offset, .gain,
        .c_pre, .c_main, .c_post, .c_dc, .h, .threshold, .timeout_windows
    );

    // equaliser
    logic signed [4:0]  x_previous;
    logic [1:0]         a_previous;
    logic [15:0][15:0]  z;
    logic [15:0][1:0]   a;
    logic [15:0][5:0]   coarse_error;
    logic signed [5:0]  vote_pre, vote_main, vote_post, vote_h;
    logic [3:0][3:0]    vote_offset, vote_gain;

    rx_equaliser equaliser (
        .x, .x_previous, .a_previous,
        .c_pre, .c_main, .c_post, .c_dc, .h,
        .z, .a, .coarse_error,
        .vote_pre, .vote_main, .vote_post, .vote_h, .vote_offset, .vote_gain
    );

    // carry the last sample and decision into the next word
    always_ff @(posedge word_clock or negedge reset_word_n) begin
        if (!reset_word_n) begin
            x_previous <= 5'sd0;
            a_previous <= 2'd1;
            word_index <= '0;
        end else if (valid) begin
            x_previous <= $signed(x[15]);
            a_previous <= a[15];
            word_index <= word_index + 32'd1;
        end
    end

    // sequencer
    logic            acquire_enable, acquire_first;
    logic            adapt_active, adapt_restart, check_active;
    logic            window_end;
    logic [9:0]      adapted_pre, adapted_post;
    logic [8:0]      adapted_main;
    logic [11:0]     adapted_h;
    logic [3:0][5:0] adapted_offset, acquired_offset;
    logic [3:0][6:0] adapted_gain, acquired_gain;
    logic [3:0]      adapted_out_of_range, acquired_out_of_range;
    logic [8:0]      acquired_main;

    rx_sequencer sequencer (
        .clock(word_clock), .reset_n(reset_word_n), .enable(valid),
        .start, .warm, .override_peak, .override_trims, .override_taps, .clear,
        .timeout_windows, .invert, .prbs_sync,
        .peak, .offset, .gain, .c_pre, .c_main, .c_post, .h,
        .window_end, .adapted_pre, .adapted_main, .adapted_post, .adapted_h,
        .adapted_offset, .adapted_gain, .adapted_out_of_range,
        .acquired_offset, .acquired_gain, .acquired_out_of_range, .acquired_main,
        .coarse_error, .a,
        .state, .acquire_enable, .acquire_first,
        .adapt_active, .adapt_restart, .check_active,
        .load_peak, .peak_value, .load_trims, .offset_value, .gain_value,
        .load_taps, .pre_value, .main_value, .post_value, .h_value,
        .load_invert, .invert_value,
        .range_flags, .timeout_flag, .occupancy_flag, .sync_flag, .lock_words
    );

    rx_acquisition acquisition (
        .clock(word_clock), .reset_n(reset_word_n),
        .enable(valid && acquire_enable), .first(acquire_first), .x(x[15:0]),
        .offset(acquired_offset), .gain(acquired_gain),
        .out_of_range(acquired_out_of_range), .c_main(acquired_main)
    );

    rx_adaptation adaptation (
        .clock(word_clock), .reset_n(reset_word_n), .enable(valid),
        .active(adapt_active), .restart(adapt_restart), .locked(lock),
        .vote_pre, .vote_main, .vote_post, .vote_h, .vote_offset, .vote_gain,
        .threshold, .c_pre, .c_main, .c_post, .h, .offset, .gain,
        .window_end,
        .next_pre(adapted_pre), .next_main(adapted_main), .next_post(adapted_post),
        .next_h(adapted_h), .next_offset(adapted_offset), .next_gain(adapted_gain),
        .out_of_range(adapted_out_of_range)
    );

    rx_prbs_checker prbs_checker (
        .clock(word_clock), .reset_n(reset_word_n), .enable(valid),
        .active(check_active), .clear, .invert, .a,
        .in_sync(prbs_sync), .errors, .bits
    );

    // ladder lines
    for (genvar k = 0; k < 4; k++) begin : trim
        rx_trim_decoder decoder (.offset(offset[k]), .gain(gain[k]), .lines(trim_lines[38*k +: 38]));
    end

    // status
    assign flags = {sync_flag, prbs_sync, occupancy_flag, timeout_flag, range_flags};
    assign lock  = state == 4'd5 || state == 4'd6;

    // Benches read these on the falling edge of the word clock while debug_valid is high.
    logic               debug_valid      /* verilator public_flat_rd */;
    logic [31:0]        debug_word_index /* verilator public_flat_rd */;
    logic [15:0][4:0]   debug_x          /* verilator public_flat_rd */;
    logic [15:0][15:0]  debug_z          /* verilator public_flat_rd */;
    logic [15:0][1:0]   debug_decision   /* verilator public_flat_rd */;
    logic [3:0]         debug_state      /* verilator public_flat_rd */;
    logic [3:0][5:0]    debug_offset     /* verilator public_flat_rd */;
    logic [3:0][6:0]    debug_gain       /* verilator public_flat_rd */;
    logic [9:0]         debug_c_pre      /* verilator public_flat_rd */;
    logic [8:0]         debug_c_main     /* verilator public_flat_rd */;
    logic [9:0]         debug_c_post     /* verilator public_flat_rd */;
    logic [13:0]        debug_c_dc       /* verilator public_flat_rd */;
    logic [11:0]        debug_h          /* verilator public_flat_rd */;
    logic [1:0]         debug_peak       /* verilator public_flat_rd */;

    assign debug_valid      = valid;
    assign debug_word_index = word_index;
    assign debug_x          = x[15:0];
    assign debug_z          = z;
    assign debug_decision   = a;
    assign debug_state      = state;
    assign debug_offset     = offset;
    assign debug_gain       = gain;
    assign debug_c_pre      = c_pre;
    assign debug_c_main     = c_main;
    assign debug_c_post     = c_post;
    assign debug_c_dc       = c_dc;
    assign debug_h          = h;
    assign debug_peak       = peak;

endmodule
