// Digital stand-in for the lane's comparators, for the co-simulation tests

`timescale 1ps/1ps

module lane_cosim_stimulus #(
    parameter integer FIRST_RISE = 1500,
    parameter integer FLIP = -1,          // symbol sent at the opposite outer level
    parameter integer SETTLE = 100,       // code latched this long after its sampling edge, ps
    parameter integer SYMBOLS = 400
);
    logic [14:0] codes3, codes2, codes1, codes0;
    logic [0:0]  alive;

    lane_capture #(.FIRST_RISE(FIRST_RISE), .STOP_AT(FIRST_RISE + 250 + 125 * SYMBOLS + 700))
        capture (.codes3, .codes2, .codes1, .codes0, .alive);

    // Gray-coded PRBS7 symbols, one code a level, symbol n sampled at FIRST_RISE + 250 + 125 n
    integer n, state, msb, lsb, level, code;
    integer codes [4];

    initial begin
        codes[0] = 1; codes[1] = 5; codes[2] = 10; codes[3] = 14;
        {codes3, codes2, codes1, codes0} = '0;
        state = 1;
        for (n = 0; n < SYMBOLS; n++) begin
            msb = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | msb) & 127;
            lsb = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | lsb) & 127;
            level = msb ? (lsb ? 2 : 3) : (lsb ? 1 : 0);
            code = codes[n == FLIP ? 3 - level : level];
            #(FIRST_RISE + 250 + 125 * n + SETTLE - $time);
            case (n % 4)
                0: codes0 = 15'h7fff >> (15 - code);
                1: codes1 = 15'h7fff >> (15 - code);
                2: codes2 = 15'h7fff >> (15 - code);
                3: codes3 = 15'h7fff >> (15 - code);
            endcase
        end
    end
endmodule
