// Logic reset test

`timescale 1ps/1ps

module rx_logic_reset_tb #(
    parameter logic [4:0] RESET_CONTROL = 5'd0
);

    localparam int QUARTER = 125;

    logic [3:0]   ph = 4'b0000;
    logic         reset_n = 1'b1;
    logic [15:1]  therm [4];
    logic [7:0]   bus_addr = 8'h00;
    logic [15:0]  bus_wdata = 16'h0000;
    logic         bus_write = 1'b0;

    logic [15:0]  bus_rdata;
    logic         word_clock;
    logic [1:0]   peak;
    logic [151:0] trim_lines;
    logic [5:0]   phase_code;
    logic [3:0]   state;
    logic [7:0]   flags;
    logic         lock;

    rx_logic #(.RESET_CONTROL(RESET_CONTROL)) dut (
        .ph, .reset_n,
        .therm0(therm[0]), .therm1(therm[1]), .therm2(therm[2]), .therm3(therm[3]),
        .bus_addr, .bus_wdata, .bus_write, .bus_rdata,
        .word_clock, .peak, .trim_lines, .phase_code, .state, .flags, .lock
    );

    // four phases 125 ps apart
    for (genvar k = 0; k < 4; k++) begin : phase
        initial begin
            #(k * QUARTER);
            forever begin
                ph[k] = 1'b1;
                #(2 * QUARTER);
                ph[k] = 1'b0;
                #(2 * QUARTER);
            end
        end
    end

    // PRBS7 symbols, Gray coded, at ideal codes 0, 5, 10 and 15
    logic [6:0] prbs = 7'h7f;
    int         symbols = 0;
    int         corrupt = -1;
    time        captured = 0;

    function automatic logic next_bit();
        logic bit_out;
        bit_out = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], bit_out};
        return bit_out;
    endfunction

    function automatic logic [15:1] thermometer(input int code);
        for (int j = 1; j <= 15; j++) thermometer[j] = j <= code;
    endfunction

    initial for (int k = 0; k < 4; k++) therm[k] = thermometer(8);

    // drive each sub-ADC 100 ps after its sampling edge, as its comparators would
    for (genvar k = 0; k < 4; k++) begin : drive
        logic msb, lsb;
        int   level, index;

        always @(negedge ph[k]) begin
            msb = next_bit();
            lsb = next_bit();
            level = msb ? (lsb ? 2 : 3) : (lsb ? 1 : 0);
            index = symbols;
            symbols++;
            if (index == corrupt) begin
                level = 3 - level;
                captured = $time + 3 * QUARTER;
            end
            #100 therm[k] = thermometer(5 * level);
        end
    end

    // bus write on the word clock
    task automatic write_register(input logic [7:0] address, input logic [15:0] value);
        @(negedge word_clock);
        bus_addr  = address;
        bus_wdata = value;
        bus_write = 1'b1;
        @(negedge word_clock);
        bus_write = 1'b0;
        bus_addr  = 8'h00;
    endtask

    // count output bits that are X or Z
    function automatic int unknown_bits();
        logic [201:0] outputs;
        outputs = {bus_rdata, word_clock, peak, trim_lines, phase_code, state, flags, lock};
        unknown_bits = 0;
        foreach (outputs[i]) if ($isunknown(outputs[i])) unknown_bits++;
    endfunction

    task automatic run_words(input int count);
        repeat (count) @(posedge word_clock);
    endtask

    string mode;
    int    unknowns;
    int    found;
    time   shortest;
    int    counted;
    int    failures = 0;
    int    misaligned;
    logic [3:0] lookahead;
    logic [3:0] last_state = 4'd0;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "reset";
        $display("reset_test: mode %s", mode);

        // hold reset with the clocks running
        #1000 reset_n = 1'b0;
        #4000;
        unknowns = unknown_bits();
        $display("reset_test: %0d unknown output bits in reset", unknowns);

        #1000 reset_n = 1'b1;
        #1;
        found = unknown_bits();
        $display("reset_test: %0d unknown output bits at release", found);
        unknowns += found;

        // sweep the bus read mux as well
        run_words(8);
        for (int address = 0; address < 32; address++) begin
            bus_addr = 8'(address);
            #1;
            found = unknown_bits();
            if (found > 0) $display("reset_test: %0d unknown bits reading address %0d", found, address);
            unknowns += found;
        end
        bus_addr = 8'h00;
        found = unknown_bits();
        $display("reset_test: %0d unknown output bits after 8 words, state %0d", found, state);
        unknowns += found;
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns > 0) failures++;

        if (mode == "start") begin
            write_register(8'h00, 16'h0001);
            for (int block = 0; block < 6; block++) begin
                run_words(20);
                $display("reset_test: word %0d state %0d peak %0d", dut.word_index, state, peak);
            end
            $display("state = %0d", state);
            if (state == 4'd0) failures++;
        end

        // a warm start either from the bus or from preloaded registers
        if (mode == "warm") begin
            if (!RESET_CONTROL[0]) write_register(8'h00, 16'h0003);
            run_words(12);
            $display("reset_test: state %0d sync %0d errors %0d bits %0d",
                     state, flags[6], dut.errors, dut.bits);
            $display("warm_errors = %0d", dut.errors);
            $display("warm_bits = %0d", dut.bits);
            if (state != 4'd6 || dut.errors != 0 || dut.bits == 0) failures++;

            // the look-ahead sample must be the next word's first
            misaligned = 0;
            for (int words = 0; words < 20; words++) begin
                lookahead = dut.frame[16];
                run_words(1);
                if (dut.frame[0] != lookahead) misaligned++;
            end
            $display("reset_test: %0d of 20 words with a look-ahead sample out of line", misaligned);
            if (misaligned > 0) failures++;

            // flip symbols at several word positions and time the error counter
            shortest = 0;
            for (int trial = 0; trial < 16; trial++) begin
                counted  = dut.errors;
                captured = 0;
                corrupt  = symbols + 40 + trial * 17;
                wait (captured != 0);
                wait (dut.errors != counted);
                if (shortest == 0 || $time - captured < shortest)
                    shortest = $time - captured;
                run_words(4);
            end
            $display("reset_test: errors %0d after 16 flipped symbols", dut.errors);
            $display("latency_ps = %0d", shortest);
            if (dut.errors != 48) failures++;
        end

        if (mode == "cold") begin
            write_register(8'h00, 16'h0001);
            for (int words = 0; words < 4000 && state != 4'd6; words++) begin
                run_words(1);
                if (state != last_state)
                    $display("reset_test: word %0d state %0d peak %0d c_main %0d", dut.word_index,
                             state, peak, dut.c_main);
                last_state = state;
            end
            run_words(40);
            $display("reset_test: taps %0d %0d %0d h %0d, offsets %0d %0d %0d %0d, gains %0d %0d %0d %0d",
                     $signed(dut.c_pre), dut.c_main, $signed(dut.c_post), $signed(dut.h),
                     $signed(dut.offset[0]), $signed(dut.offset[1]), $signed(dut.offset[2]),
                     $signed(dut.offset[3]), dut.gain[0], dut.gain[1], dut.gain[2], dut.gain[3]);
            $display("state = %0d", state);
            $display("flags = %0d", flags);
            $display("lock_words = %0d", dut.lock_words);
            $display("cold_errors = %0d", dut.errors);
            $display("cold_bits = %0d", dut.bits);
            if (state != 4'd6 || flags[5:0] != 0 || flags[7] || dut.errors != 0 || dut.bits == 0) failures++;
        end

        if (failures > 0) begin
            $display("reset_test: FAIL in mode %s", mode);
            $fatal(1);
        end
        $display("reset_test: pass in mode %s", mode);
        $finish;
    end

endmodule
