// Lane capture and replay

`timescale 1ps/1ps

// Four phases for one capture copy in the deck: the bench's 2 GHz phases moved by the capture
// shift, from the earliest rising edge after t = 0.
module lane_capture_phases #(
    parameter integer FIRST_RISE = 1500
) (
    output logic [3:0] ph
);
    for (genvar k = 0; k < 4; k++) begin : phase
        initial begin
            ph[k] = 1'b0;
            #((FIRST_RISE + 125 * k) % 500);
            forever begin
                ph[k] = 1'b1;
                #250 ph[k] = 1'b0;
                #250;
            end
        end
    end
endmodule

// One capture copy: the logic's own capture flops, every code logged with its edge time
module lane_capture_copy #(
    parameter integer SHIFT = 0,
    parameter integer FIRST_RISE = 1500,
    parameter LOG = "captured.txt"
) (
    input logic [59:0] codes
);
    logic [3:0] ph;
    logic       reset_n;
    logic [3:0] code [4];
    integer     handle;

    lane_capture_phases #(.FIRST_RISE(FIRST_RISE + SHIFT)) phases (.ph);

    rx_capture capture0 (.clock(ph[1]), .reset_n, .therm(codes[14:0]),  .code(code[0]));
    rx_capture capture1 (.clock(ph[2]), .reset_n, .therm(codes[29:15]), .code(code[1]));
    rx_capture capture2 (.clock(ph[3]), .reset_n, .therm(codes[44:30]), .code(code[2]));
    rx_capture capture3 (.clock(ph[0]), .reset_n, .therm(codes[59:45]), .code(code[3]));

    initial begin
        reset_n = 1'b0;
        #1 reset_n = 1'b1;
    end

    initial begin
        handle = $fopen(LOG, "w");
        $fdisplay(handle, "# time_ps adc therm code");
    end

    // log each capture one picosecond after its edge, stamped with the edge
    task automatic log_capture(input integer adc, input integer at, input logic [15:1] held,
            input logic [3:0] taken);
        $fdisplay(handle, "%0d %0d %h %0d", at, adc, held, taken);
        $fflush(handle);
    endtask

    integer time0, time1, time2, time3;

    always @(posedge ph[1]) begin
        time0 = integer'($time);
        #1 log_capture(0, time0, capture0.held, code[0]);
    end

    always @(posedge ph[2]) begin
        time1 = integer'($time);
        #1 log_capture(1, time1, capture1.held, code[1]);
    end

    always @(posedge ph[3]) begin
        time2 = integer'($time);
        #1 log_capture(2, time2, capture2.held, code[2]);
    end

    always @(posedge ph[0]) begin
        time3 = integer'($time);
        #1 log_capture(3, time3, capture3.held, code[3]);
    end
endmodule

// Deck top in d_cosim: three capture copies, on ph k+1 and moved early and late
module lane_capture #(
    parameter integer SHIFT = 150,
    parameter integer FIRST_RISE = 1500,
    parameter integer STOP_AT = 0         // a run without the deck ends here, ps
) (
    input  logic [14:0] codes3,
    input  logic [14:0] codes2,
    input  logic [14:0] codes1,
    input  logic [14:0] codes0,
    output logic [0:0]  alive
);
    // Icarus through d_cosim passes at most 32 bits a port, so each sub-ADC has its own.
    logic [59:0] codes;

    assign codes = {codes3, codes2, codes1, codes0};
    assign alive = 1'b1;

    initial begin
        if (STOP_AT > 0)
            #(STOP_AT) $finish;
    end

    lane_capture_copy #(.SHIFT(0), .FIRST_RISE(FIRST_RISE), .LOG("captured_nominal.txt")) nominal (.codes);
    lane_capture_copy #(.SHIFT(-SHIFT), .FIRST_RISE(FIRST_RISE), .LOG("captured_early.txt")) early (.codes);
    lane_capture_copy #(.SHIFT(SHIFT), .FIRST_RISE(FIRST_RISE), .LOG("captured_late.txt")) late (.codes);
endmodule

// Four phases for one replayed copy of the logic: a fast burst for reset and the register
// writes, then the bench's 2 GHz phases, moved by the capture shift.
module lane_phases #(
    parameter integer FIRST_RISE = 1500,  // ph0's first real rising edge, ps, after the burst
    parameter integer BURST_END = 1000    // fast clocks stop before this, ps
) (
    output logic [3:0] ph
);
    for (genvar k = 0; k < 4; k++) begin : phase
        initial begin
            ph[k] = 1'b0;

            // burst of 8 ps cycles, the phases 2 ps apart
            #(20 + 2 * k);
            while ($time + 8 < BURST_END) begin
                ph[k] = 1'b1;
                #4 ph[k] = 1'b0;
                #4;
            end

            // real phases, 125 ps apart, 50 % duty
            #(FIRST_RISE + 125 * k - $time);
            forever begin
                ph[k] = 1'b1;
                #250 ph[k] = 1'b0;
                #250;
            end
        end
    end
endmodule

// Codes of one capture copy, put on the comparator inputs 60 ps ahead of the edge that took them
module lane_feed #(
    parameter FILE = "captured.txt",
    parameter integer DRY = 0
) (
    output logic [59:0] codes
);
    integer handle, count, at, adc, taken, lines;
    logic [14:0] therm;
    reg [8*200:1] text;

    initial begin
        codes = '0;
        lines = 0;
        if (!DRY) begin
            handle = $fopen(FILE, "r");
            if (handle == 0) begin
                $display("lane_replay: error: no capture log %0s", FILE);
                $finish;
            end
            while (!$feof(handle)) begin
                count = $fgets(text, handle);
                if (count > 1 && text[8*count -: 8] != "#") begin
                    count = $sscanf(text, "%d %d %h %d", at, adc, therm, taken);
                    if (count != 4 || adc < 0 || adc > 3) begin
                        $display("lane_replay: error: garbled line in %0s: %0s", FILE, text);
                        $finish;
                    end
                    if (at - 60 > integer'($time))
                        #(at - 60 - integer'($time));
                    codes[15 * adc +: 15] = therm;
                    lines = lines + 1;
                end
            end
            $fclose(handle);
            if (lines == 0) begin
                $display("lane_replay: error: empty capture log %0s", FILE);
                $finish;
            end
        end
    end
endmodule

// One replayed copy of the logic, started warm from stored codes
module lane_copy #(
    parameter integer SHIFT = 0,
    parameter integer FIRST_RISE = 500,
    parameter integer BURST_END = 1000,
    parameter integer CLEAR_AT = 2000,
    parameter integer PEAK = 0,
    parameter integer PHASE = 0,
    parameter integer OFFSET0 = 0, OFFSET1 = 0, OFFSET2 = 0, OFFSET3 = 0,
    parameter integer GAIN0 = 64, GAIN1 = 64, GAIN2 = 64, GAIN3 = 64,
    parameter integer C_PRE = 0, C_MAIN = 256, C_POST = 0, H = 0,
    parameter LOG = "counts.txt"
) (
    input logic [59:0] codes
);
    logic [3:0]  ph;
    logic        reset_n;
    logic [7:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic        bus_write;
    logic [15:0] bus_rdata;
    logic        word_clock;
    logic [1:0]  peak;
    logic [151:0] trim_lines;
    logic [5:0]  phase_code;
    logic [3:0]  state;
    logic [7:0]  flags;
    logic        lock;

    lane_phases #(.FIRST_RISE(FIRST_RISE + SHIFT), .BURST_END(BURST_END)) phases (.ph);

    rx_logic dut (
        .ph, .reset_n,
        .therm0(codes[14:0]), .therm1(codes[29:15]), .therm2(codes[44:30]), .therm3(codes[59:45]),
        .bus_addr, .bus_wdata, .bus_write, .bus_rdata,
        .word_clock, .peak, .trim_lines, .phase_code, .state, .flags, .lock
    );

    // write one register on the next rising edge of the word clock
    task automatic write(input logic [7:0] address, input integer value);
        @(negedge word_clock);
        bus_addr  = address;
        bus_wdata = 16'(value);
        bus_write = 1'b1;
        @(posedge word_clock);
        #1 bus_write = 1'b0;
    endtask

    // reset, restore the stored codes and start at the check during the burst, then clear the
    // counters on the word edge before the first judged word
    integer handle;
    integer pause;

    initial begin
        reset_n   = 1'b0;
        bus_addr  = '0;
        bus_wdata = '0;
        bus_write = 1'b0;
        #60 reset_n = 1'b1;
        repeat (3) @(negedge word_clock);
        write(8'h02, PEAK);
        write(8'h03, PHASE);
        write(8'h04, OFFSET0);
        write(8'h05, OFFSET1);
        write(8'h06, OFFSET2);
        write(8'h07, OFFSET3);
        write(8'h08, GAIN0);
        write(8'h09, GAIN1);
        write(8'h0a, GAIN2);
        write(8'h0b, GAIN3);
        write(8'h0c, C_PRE);
        write(8'h0d, C_MAIN);
        write(8'h0e, C_POST);
        write(8'h10, H);
        write(8'h00, 3);
        if ($time >= BURST_END)
            $display("lane_replay: register writes end at %0t ps, after the burst", $time);

        pause = CLEAR_AT + SHIFT - 300 - integer'($time);
        if (pause > 0)
            #(pause);
        bus_addr  = 8'h00;
        bus_wdata = 16'h0023;
        bus_write = 1'b1;
        #600 bus_write = 1'b0;
    end

    // log the checker's counters at every word
    initial begin
        handle = $fopen(LOG, "w");
        $fdisplay(handle, "# time_ps word state sync bits errors peak offset0 gain0 c_main");
    end

    always @(posedge word_clock) begin
        #10;
        if ($time > BURST_END) begin
            $fdisplay(handle, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, dut.word_index,
                state, dut.prbs_sync, dut.bits, dut.errors, peak, $signed(dut.offset[0]),
                dut.gain[0], dut.c_main);
            $fflush(handle);
        end
    end
endmodule

// Replay top: each capture copy's codes through the whole logic, on the same phases
module lane_replay #(
    parameter integer SHIFT = 150,
    parameter integer FIRST_RISE = 500,
    parameter integer BURST_END = 1000,
    parameter integer CLEAR_AT = 2000,
    parameter integer PEAK = 0,
    parameter integer PHASE = 0,
    parameter integer OFFSET0 = 0, OFFSET1 = 0, OFFSET2 = 0, OFFSET3 = 0,
    parameter integer GAIN0 = 64, GAIN1 = 64, GAIN2 = 64, GAIN3 = 64,
    parameter integer C_PRE = 0, C_MAIN = 256, C_POST = 0, H = 0,
    parameter integer STOP_AT = 0,
    parameter integer DRY = 0             // no capture logs, for the word edges alone
);
    logic [59:0] nominal_codes, early_codes, late_codes;

    initial begin
        if (STOP_AT <= 0) begin
            $display("lane_replay: error: no stop time");
            $finish;
        end
        #(STOP_AT) $finish;
    end

    lane_feed #(.FILE("captured_nominal.txt"), .DRY(DRY)) nominal_feed (.codes(nominal_codes));
    lane_feed #(.FILE("captured_early.txt"), .DRY(DRY)) early_feed (.codes(early_codes));
    lane_feed #(.FILE("captured_late.txt"), .DRY(DRY)) late_feed (.codes(late_codes));

    lane_copy #(.SHIFT(0), .FIRST_RISE(FIRST_RISE), .BURST_END(BURST_END), .CLEAR_AT(CLEAR_AT),
        .PEAK(PEAK), .PHASE(PHASE), .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2),
        .OFFSET3(OFFSET3), .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
        .C_PRE(C_PRE), .C_MAIN(C_MAIN), .C_POST(C_POST), .H(H), .LOG("counts_nominal.txt"))
        nominal (.codes(nominal_codes));

    lane_copy #(.SHIFT(-SHIFT), .FIRST_RISE(FIRST_RISE), .BURST_END(BURST_END), .CLEAR_AT(CLEAR_AT),
        .PEAK(PEAK), .PHASE(PHASE), .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2),
        .OFFSET3(OFFSET3), .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
        .C_PRE(C_PRE), .C_MAIN(C_MAIN), .C_POST(C_POST), .H(H), .LOG("counts_early.txt"))
        early (.codes(early_codes));

    lane_copy #(.SHIFT(SHIFT), .FIRST_RISE(FIRST_RISE), .BURST_END(BURST_END), .CLEAR_AT(CLEAR_AT),
        .PEAK(PEAK), .PHASE(PHASE), .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2),
        .OFFSET3(OFFSET3), .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
        .C_PRE(C_PRE), .C_MAIN(C_MAIN), .C_POST(C_POST), .H(H), .LOG("counts_late.txt"))
        late (.codes(late_codes));
endmodule
