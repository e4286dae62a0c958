// Trim line patterns

module trim_patterns;

    logic [5:0]  offset;
    logic [6:0]  gain;
    logic [37:0] lines;

    rx_trim_decoder decoder (.offset, .gain, .lines);

    string pairs;
    string row;
    string extra;
    int    file, fields, code_offset, code_gain, count;

    initial begin
        if (!$value$plusargs("pairs=%s", pairs)) begin
            $display("trim_patterns: error: no +pairs=FILE given");
            $fatal(1);
        end
        file = $fopen(pairs, "r");
        if (file == 0) begin
            $display("trim_patterns: error: cannot open %s", pairs);
            $fatal(1);
        end

        // one pair a line, offset then gain
        count = 0;
        while ($fgets(row, file) > 0) begin
            extra  = "";
            fields = $sscanf(row, "%d %d %s", code_offset, code_gain, extra);
            if (fields != 2 || $isunknown(code_offset) || $isunknown(code_gain) ||
                code_offset < -32 || code_offset > 31 || code_gain < 0 || code_gain > 127) begin
                $display("trim_patterns: error: bad pair after %0d pairs", count);
                $fatal(1);
            end

            offset = 6'(code_offset);
            gain   = 7'(code_gain);
            #1;
            row = $sformatf("trim %0d %0d", code_offset, code_gain);
            for (int i = 0; i < 38; i++) row = {row, lines[i] ? " 1" : " 0"};
            $display("%s", row);
            count++;
        end
        $fclose(file);
        $display("trim_patterns: %0d pairs", count);
        $finish;
    end

endmodule
