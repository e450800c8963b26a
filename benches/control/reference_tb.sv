// Trim reference test bench
`timescale 1ns/1ps

module reference_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        request = 1'b0;
    logic [20:0] word;
    logic [3:0]  p = 4'd8;
    logic [20:0] modulator_word;
    logic        running, window;
    logic [11:0] above_gray;
    integer      edges, request_edge, release_edge, moduli, log, index, value;

    trim_reference reference (
        .clk, .rst_n, .request, .word, .p, .modulator_word, .running, .window, .above_gray
    );

    always #5 clk = ~clk;

    // read the settings
    initial begin
        if (!$value$plusargs("edges=%d", edges) || !$value$plusargs("word=%d", word) ||
            !$value$plusargs("request=%d", request_edge) ||
            !$value$plusargs("release=%d", release_edge)) begin
            $display("reference_tb: missing plusargs");
            $finish;
        end
        moduli = $fopen("moduli.txt", "r");
        log = $fopen("reference.log", "w");
        if (moduli == 0 || log == 0) begin
            $display("reference_tb: cannot open moduli.txt or reference.log");
            $finish;
        end

        // feed P from the file, one value an edge
        #22 rst_n = 1'b1;
        for (index = 0; index < edges; index++) begin
            if ($fscanf(moduli, "%d", value) != 1) begin
                $display("reference_tb: moduli.txt ends at edge %0d", index);
                $finish;
            end
            @(negedge clk);
            if (index == request_edge) request = 1'b1;
            if (index == release_edge) request = 1'b0;
            $fdisplay(log, "%0d %0d %0d %0d %0d %0d", reference.position, modulator_word, p,
                      running, window, above_gray);
            @(posedge clk);
            p <= 4'(value - 16);
        end
        $fclose(log);
        $display("reference_tb: %0d edges", edges);
        $finish;
    end

endmodule
