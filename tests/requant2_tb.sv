// Requantizer trace bench
`timescale 1ns/1ps

module requant2_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        hold = 1'b0;
    logic [4:0]  nint;
    logic [15:0] frac;
    wire  [3:0]  p;

    int    word_nint, word_frac, cycles, hold_from, hold_to;
    int    trace, unknown;
    string trace_name;

    requant2 dut (.clk, .rst_n, .hold, .nint, .frac, .p);

    always #5 clk = ~clk;

    task automatic record();
        if ($isunknown(p)) begin
            $fdisplay(trace, "x");
            unknown++;
        end else begin
            $fdisplay(trace, "%0d", p);
        end
    endtask

    initial begin
        // read the run settings
        if (!$value$plusargs("nint=%d", word_nint)) word_nint = 24;
        if (!$value$plusargs("frac=%d", word_frac)) word_frac = 6554;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
        if (!$value$plusargs("hold_from=%d", hold_from)) hold_from = -1;
        if (!$value$plusargs("hold_to=%d", hold_to)) hold_to = -1;
        if (!$value$plusargs("trace=%s", trace_name)) trace_name = "requant2_trace.txt";
        $display("requant2_tb: nint %0d frac %0d, %0d cycles, hold %0d..%0d, trace %s",
                 word_nint, word_frac, cycles, hold_from, hold_to, trace_name);

        nint = word_nint[4:0];
        frac = word_frac[15:0];
        trace = $fopen(trace_name, "w");
        unknown = 0;

        // assert reset across one clock edge, release it between edges
        #1 rst_n = 1'b0;
        #7 rst_n = 1'b1;
        record();

        // log P after every edge, setting hold ahead of the edge it applies to
        for (int n = 1; n < cycles; n++) begin
            hold = (n >= hold_from) && (n < hold_to);
            @(posedge clk);
            #1 record();
        end

        $fclose(trace);
        $display("requant2_tb: %0d values written, %0d unknown", cycles, unknown);
        $finish;
    end

endmodule
