// Lane co-simulation of the logic

`timescale 1ps/1ps

// Four phases for one copy of the logic: a fast burst for reset and the register writes,
// then the bench's 2 GHz phases, moved by the capture shift.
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

// One copy of the logic, started warm from stored codes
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
    logic [6:0]  flags;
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
            $display("lane_cosim: register writes end at %0t ps, after the burst", $time);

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

// Three copies: the capture on ph k+1, and moved early and late
module lane_cosim #(
    parameter integer SHIFT = 150,
    parameter integer FIRST_RISE = 500,
    parameter integer BURST_END = 1000,
    parameter integer CLEAR_AT = 2000,
    parameter integer PEAK = 0,
    parameter integer PHASE = 0,
    parameter integer OFFSET0 = 0, OFFSET1 = 0, OFFSET2 = 0, OFFSET3 = 0,
    parameter integer GAIN0 = 64, GAIN1 = 64, GAIN2 = 64, GAIN3 = 64,
    parameter integer C_PRE = 0, C_MAIN = 256, C_POST = 0, H = 0,
    parameter integer STOP_AT = 0         // a dry run without the deck ends here, ps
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

    lane_copy #(.SHIFT(0), .FIRST_RISE(FIRST_RISE), .BURST_END(BURST_END), .CLEAR_AT(CLEAR_AT),
        .PEAK(PEAK), .PHASE(PHASE), .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2),
        .OFFSET3(OFFSET3), .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
        .C_PRE(C_PRE), .C_MAIN(C_MAIN), .C_POST(C_POST), .H(H), .LOG("counts_nominal.txt"))
        nominal (.codes);

    lane_copy #(.SHIFT(-SHIFT), .FIRST_RISE(FIRST_RISE), .BURST_END(BURST_END), .CLEAR_AT(CLEAR_AT),
        .PEAK(PEAK), .PHASE(PHASE), .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2),
        .OFFSET3(OFFSET3), .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
        .C_PRE(C_PRE), .C_MAIN(C_MAIN), .C_POST(C_POST), .H(H), .LOG("counts_early.txt"))
        early (.codes);

    lane_copy #(.SHIFT(SHIFT), .FIRST_RISE(FIRST_RISE), .BURST_END(BURST_END), .CLEAR_AT(CLEAR_AT),
        .PEAK(PEAK), .PHASE(PHASE), .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2),
        .OFFSET3(OFFSET3), .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
        .C_PRE(C_PRE), .C_MAIN(C_MAIN), .C_POST(C_POST), .H(H), .LOG("counts_late.txt"))
        late (.codes);
endmodule
