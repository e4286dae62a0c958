// Register bus

module rx_registers #(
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
    input  logic            clock,
    input  logic            reset_n,
    input  logic [7:0]      bus_addr,
    input  logic [15:0]     bus_wdata,
    input  logic            bus_write,
    output logic [15:0]     bus_rdata,

    input  logic            load_peak,
    input  logic [1:0]      peak_value,
    input  logic            load_trims,
    input  logic [3:0][5:0] offset_value,
    input  logic [3:0][6:0] gain_value,
    input  logic            load_taps,
    input  logic [9:0]      pre_value,
    input  logic [8:0]      main_value,
    input  logic [9:0]      post_value,
    input  logic [11:0]     h_value,
    input  logic            load_invert,
    input  logic            invert_value,

    input  logic [3:0]      state,
    input  logic [3:0]      range_flags,
    input  logic            timeout_flag,
    input  logic            occupancy_flag,
    input  logic            prbs_sync,
    input  logic            sync_flag,
    input  logic [31:0]     errors,
    input  logic [31:0]     bits,
    input  logic [15:0]     lock_words,

    output logic            start,
    output logic            warm,
    output logic            override_peak,
    output logic            override_trims,
    output logic            override_taps,
    output logic            clear,
    output logic            invert,
    output logic [1:0]      peak,
    output logic [5:0]      phase,
    output logic [3:0][5:0] offset,
    output logic [3:0][6:0] gain,
    output logic [9:0]      c_pre,
    output logic [8:0]      c_main,
    output logic [9:0]      c_post,
    output logic [13:0]     c_dc,
    output logic [11:0]     h,
    output logic [7:0]      threshold,
    output logic [9:0]      timeout_windows
);

    localparam logic [7:0] CONTROL   = 8'h00;
    localparam logic [7:0] STATUS    = 8'h01;
    localparam logic [7:0] PEAK      = 8'h02;
    localparam logic [7:0] PHASE     = 8'h03;
    localparam logic [7:0] OFFSET    = 8'h04;
    localparam logic [7:0] GAIN      = 8'h08;
    localparam logic [7:0] C_PRE     = 8'h0c;
    localparam logic [7:0] C_MAIN    = 8'h0d;
    localparam logic [7:0] C_POST    = 8'h0e;
    localparam logic [7:0] C_DC      = 8'h0f;
    localparam logic [7:0] H         = 8'h10;
    localparam logic [7:0] THRESHOLD = 8'h11;
    localparam logic [7:0] TIMEOUT   = 8'h12;
    localparam logic [7:0] ERRORS    = 8'h13;
    localparam logic [7:0] BITS      = 8'h15;
    localparam logic [7:0] LOCK      = 8'h17;

    // decode the write
    logic       write_control, write_peak, write_phase, write_pre, write_main, write_post;
    logic       write_dc, write_h, write_threshold, write_timeout;
    logic [3:0] write_offset, write_gain;

    assign write_control   = bus_write && bus_addr == CONTROL;
    assign write_peak      = bus_write && bus_addr == PEAK;
    assign write_phase     = bus_write && bus_addr == PHASE;
    assign write_pre       = bus_write && bus_addr == C_PRE;
    assign write_main      = bus_write && bus_addr == C_MAIN;
    assign write_post      = bus_write && bus_addr == C_POST;
    assign write_dc        = bus_write && bus_addr == C_DC;
    assign write_h         = bus_write && bus_addr == H;
    assign write_threshold = bus_write && bus_addr == THRESHOLD;
    assign write_timeout   = bus_write && bus_addr == TIMEOUT;

    for (genvar k = 0; k < 4; k++) begin : trim_write
        assign write_offset[k] = bus_write && bus_addr == OFFSET + 8'(k);
        assign write_gain[k]   = bus_write && bus_addr == GAIN + 8'(k);
    end

    // clear lasts the word of its write
    assign clear = write_control && bus_wdata[5];

    // control and settings
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            {override_taps, override_trims, override_peak, warm, start} <= RESET_CONTROL;
            invert          <= RESET_INVERT;
            phase           <= RESET_PHASE;
            c_dc            <= RESET_C_DC;
            threshold       <= 8'd32;
            timeout_windows <= 10'd224;
        end else begin
            if (write_control)   {override_taps, override_trims, override_peak, warm, start} <= bus_wdata[4:0];
            if (write_control)   invert          <= bus_wdata[6];
            else if (load_invert) invert         <= invert_value;
            if (write_phase)     phase           <= bus_wdata[5:0];
            if (write_dc)      c_dc            <= bus_wdata[13:0];
            if (write_threshold) threshold       <= bus_wdata[7:0];
            if (write_timeout)   timeout_windows <= bus_wdata[9:0];
        end
    end

    // working codes, a bus write winning over the logic
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            peak   <= RESET_PEAK;
            offset <= RESET_OFFSET;
            gain   <= RESET_GAIN;
            c_pre  <= RESET_C_PRE;
            c_main <= RESET_C_MAIN;
            c_post <= RESET_C_POST;
            h      <= RESET_H;
        end else begin
            if (write_peak)   peak <= bus_wdata[1:0];
            else if (load_peak)  peak <= peak_value;

            for (int k = 0; k < 4; k++) begin
                if (write_offset[k]) offset[k] <= bus_wdata[5:0];
                else if (load_trims)         offset[k] <= offset_value[k];
                if (write_gain[k])   gain[k]   <= bus_wdata[6:0];
                else if (load_trims)         gain[k]   <= gain_value[k];
            end

            if (write_pre)  c_pre  <= bus_wdata[9:0];
            else if (load_taps)  c_pre  <= pre_value;
            if (write_main) c_main <= bus_wdata[8:0];
            else if (load_taps)  c_main <= main_value;
            if (write_post) c_post <= bus_wdata[9:0];
            else if (load_taps)  c_post <= post_value;
            if (write_h)      h      <= bus_wdata[11:0];
            else if (load_taps)  h      <= h_value;
        end
    end

    // read back
    always_comb begin
        bus_rdata = '0;
        case (bus_addr)
            CONTROL:   bus_rdata = {9'd0, invert, 1'b0, override_taps, override_trims, override_peak, warm, start};
            STATUS:    bus_rdata = {4'd0, sync_flag, prbs_sync, occupancy_flag, timeout_flag, range_flags, state};
            PEAK:      bus_rdata = {14'd0, peak};
            PHASE:     bus_rdata = {10'd0, phase};
            OFFSET, OFFSET + 8'd1, OFFSET + 8'd2, OFFSET + 8'd3:
                       bus_rdata = {10'd0, offset[bus_addr[1:0]]};
            GAIN, GAIN + 8'd1, GAIN + 8'd2, GAIN + 8'd3:
                       bus_rdata = {9'd0, gain[bus_addr[1:0]]};
            C_PRE:     bus_rdata = {6'd0, c_pre};
            C_MAIN:    bus_rdata = {7'd0, c_main};
            C_POST:    bus_rdata = {6'd0, c_post};
            C_DC:      bus_rdata = {2'd0, c_dc};
            H:         bus_rdata = {4'd0, h};
            THRESHOLD: bus_rdata = {8'd0, threshold};
            TIMEOUT:   bus_rdata = {6'd0, timeout_windows};
            ERRORS:    bus_rdata = errors[15:0];
            ERRORS + 8'd1: bus_rdata = errors[31:16];
            BITS:      bus_rdata = bits[15:0];
            BITS + 8'd1:   bus_rdata = bits[31:16];
            LOCK:      bus_rdata = lock_words;
            default:   bus_rdata = '0;
        endcase
    end

endmodule
