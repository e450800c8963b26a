// Requantizer trace bench
`timescale 1ns/1ps

module requant2_tb;

    localparam int WORD = 0;
    localparam int HOLD = 1;
    localparam int RESET = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        hold = 1'b0;
    logic [4:0]  nint = 'x;
    logic [15:0] frac = 'x;
    wire  [3:0]  p;

    int    word_nint, word_frac, cycles;
    int    trace, stimulus, unknown, reset_edges;
    int    entry_edge, entry_code, entry_first, entry_second;
    string trace_name, stimulus_name;

    requant2 dut (.clk, .rst_n, .hold, .nint, .frac, .p);

    // Lines are "e P" after a DIV edge and "r P" while reset is asserted between edges
    task automatic record(input byte tag);
        if ($isunknown(p)) begin
            $fdisplay(trace, "%c x", tag);
            unknown++;
        end else begin
            $fdisplay(trace, "%c %0d", tag, p);
        end
    endtask

    task automatic next_entry();
        if (stimulus == 0 ||
            $fscanf(stimulus, "%d %d %d %d", entry_edge, entry_code, entry_first, entry_second) != 4)
            entry_edge = -1;
    endtask

    initial begin
        // read the run settings
        if (!$value$plusargs("nint=%d", word_nint)) word_nint = 24;
        if (!$value$plusargs("frac=%d", word_frac)) word_frac = 6554;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
        if (!$value$plusargs("trace=%s", trace_name)) trace_name = "requant2_trace.txt";
        if (!$value$plusargs("stimulus=%s", stimulus_name)) stimulus_name = "";
        $display("requant2_tb: nint %0d frac %0d, %0d cycles, stimulus '%s', trace %s",
                 word_nint, word_frac, cycles, stimulus_name, trace_name);

        trace = $fopen(trace_name, "w");
        stimulus = 0;
        if (stimulus_name != "") begin
            stimulus = $fopen(stimulus_name, "r");
            if (stimulus == 0) begin
                $display("requant2_tb: cannot open %s", stimulus_name);
                $fatal(1);
            end
        end
        unknown = 0;
        reset_edges = 0;

        // Assert reset at 1 ns with DIV stopped and the word unknown, because reset must load
        // constants only. rst_n starts high so that both simulators see a falling edge.
        #1 rst_n = 1'b0;
        #4 record("r");
        nint = word_nint[4:0];
        frac = word_frac[15:0];
        #5 record("r");
        rst_n = 1'b1;
        #5 record("r");

        // apply each edge's entries, then give the edge and log P
        next_entry();
        for (int n = 1; n <= cycles; n++) begin
            while (entry_edge == n) begin
                case (entry_code)
                    WORD: begin
                        nint = entry_first[4:0];
                        frac = entry_second[15:0];
                    end
                    HOLD: hold = entry_first[0];
                    RESET: begin
                        rst_n = 1'b0;
                        #1 record("r");
                        if (entry_first == 0) begin
                            #1 rst_n = 1'b1;
                            #1 record("r");
                        end else begin
                            reset_edges = entry_first;
                        end
                    end
                    default: begin
                        $display("requant2_tb: unknown entry code %0d", entry_code);
                        $fatal(1);
                    end
                endcase
                next_entry();
            end

            #2 clk = 1'b1;
            #1 record("e");
            #4 clk = 1'b0;
            if (reset_edges > 0) begin
                reset_edges--;
                if (reset_edges == 0) rst_n = 1'b1;
            end
            #3;
        end

        $fclose(trace);
        $display("requant2_tb: %0d edges written, %0d unknown values", cycles, unknown);
        $finish;
    end

endmodule
