// Word assembly and word clock

module rx_retime (
    input  logic             ph0,
    input  logic             ph1,
    input  logic             reset_ph0_n,
    input  logic             reset_ph1_n,
    input  logic [3:0]       code0,
    input  logic [3:0]       code1,
    input  logic [3:0]       code2,
    input  logic [3:0]       code3,
    output logic             word_clock,
    output logic [16:0][3:0] word
);

    // Sub-ADC 2 is captured on ph3, 125 ps before ph0, so it passes a ph1 flop first
    // to give both hops at least 250 ps.
    logic [3:0] code2_ph1;

    always_ff @(posedge ph1 or negedge reset_ph1_n) begin
        if (!reset_ph1_n) code2_ph1 <= '0;
        else              code2_ph1 <= code2;
    end

    // retime into ph0
    logic [3:0] late0, late1, late2, late3;
    logic [3:0] early0, early1;

    always_ff @(posedge ph0 or negedge reset_ph0_n) begin
        if (!reset_ph0_n) begin
            late0  <= '0;
            late1  <= '0;
            late2  <= '0;
            late3  <= '0;
            early0 <= '0;
            early1 <= '0;
        end else begin
            late0  <= code0;
            late1  <= code1;
            late2  <= code2_ph1;
            late3  <= code3;
            early0 <= late0;
            early1 <= late1;
        end
    end

    // After each ph0 edge, early0, early1, late2 and late3 hold four consecutive symbols
    // in time order, and late0 holds the symbol that follows them.
    logic [3:0][3:0] group;
    assign group = {late3, late2, early1, early0};

    // shift the last three groups
    logic [2:0][3:0][3:0] history;

    always_ff @(posedge ph0 or negedge reset_ph0_n) begin
        if (!reset_ph0_n) history <= '0;
        else              history <= {history[1:0], group};
    end

    // divide ph0 by four
    // The word clock is the Q of divider[1], a generated clock of ph0 divided by 4
    // (create_generated_clock -source ph0 -divide_by 4).
    logic [1:0] divider;

    always_ff @(posedge ph0 or negedge reset_ph0_n) begin
        if (!reset_ph0_n) divider <= '0;
        else              divider <= divider + 2'd1;
    end

    assign word_clock = divider[1];

    // Load the word one ph0 cycle before the word clock rises and hold it for four cycles,
    // so the ph0 edge that makes the word clock never changes the word it samples.
    always_ff @(posedge ph0 or negedge reset_ph0_n) begin
        if (!reset_ph0_n)
            word <= '0;
        else if (divider == 2'd0)
            word <= {late0, group, history[0], history[1], history[2]};
    end

endmodule
