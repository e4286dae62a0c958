// Ladder trim decoder

module rx_trim_decoder (
    input  logic [5:0]  offset,
    input  logic [6:0]  gain,
    output logic [37:0] lines
);

    // two's complement to offset binary
    logic [5:0] offset_binary;
    assign offset_binary = offset ^ 6'b100000;

    // gain lines, active low
    for (genvar j = 1; j <= 15; j++) begin : gain_unit
        assign lines[j - 1] = !(4'(j) <= gain[6:3]);
    end
    for (genvar b = 0; b < 3; b++) begin : gain_bit
        assign lines[15 + b] = !gain[b];
    end

    // offset lines with their complements
    for (genvar j = 1; j <= 7; j++) begin : offset_unit
        assign lines[17 + j] = 3'(j) <= offset_binary[5:3];
        assign lines[24 + j] = !(3'(j) <= offset_binary[5:3]);
    end
    for (genvar b = 0; b < 3; b++) begin : offset_bit
        assign lines[32 + b] = offset_binary[b];
        assign lines[35 + b] = !offset_binary[b];
    end

endmodule
