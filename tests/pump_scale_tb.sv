// Pump scale table bench
`timescale 1ns/1ps

module pump_scale_tb;

    logic [20:0] word;
    wire  [2:0]  scale;
    string       words_name, scales_name;
    int          words, scales, value, count;

    pump_scale dut (.word, .scale);

    initial begin
        if (!$value$plusargs("words=%s", words_name)) $fatal(1, "no +words");
        if (!$value$plusargs("scales=%s", scales_name)) $fatal(1, "no +scales");
        words = $fopen(words_name, "r");
        scales = $fopen(scales_name, "w");
        count = 0;

        // one word a line in, one scale a line out
        while ($fscanf(words, "%d\n", value) == 1) begin
            word = value[20:0];
            #1 $fdisplay(scales, "%0d %0d", value, scale);
            count++;
        end

        $fclose(scales);
        $display("pump_scale_tb: %0d words", count);
        $finish;
    end

endmodule
