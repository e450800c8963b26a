// Requantizer wrapper for d_cosim

// Builds of this wrapper run from the project's root and list only requant2.sv beside it
`include "rtl/reset_sync.sv"
`timescale 1ns/1ps

module requant2_cosim (
    input  wire [2:0] control,  // {clk, rst_n, hold}
    output wire [3:0] p
);

    // DIV edges from reset release to the first sample's modulus (requant.LATENCY)
    localparam int FILL_EDGES = 19;

    wire clk   = control[2];
    wire rst_n = control[1];
    wire hold  = control[0];

    logic [4:0]  nint;
    logic [15:0] frac;
    int          word_nint, word_frac, log_file;
    longint      edge_ps;

    // The loop runs start from preset codes, so the wrapper resets the core and clocks it
    // through its fill 1 ps after time zero, and fills it again at every release of rst_n.
    // The first period then runs at the first sample's modulus rather than at 19.
    logic start_rst_n = 1'b1;
    logic started     = 1'b0;
    logic filling     = 1'b0;
    logic fill_clock  = 1'b0;
    wire  core_rst_n  = started ? rst_n : start_rst_n;
    wire  core_clk    = filling ? fill_clock : clk;

    requant2 core (.clk(core_clk), .rst_n(core_rst_n), .hold, .nint, .frac, .p);

    // Give the fill edges in zero time through nonblocking updates, because an Icarus event
    // ahead of ngspice's time breaks when ngspice backs up. Each edge comes one update pass
    // after the last one's results. The clock goes back to DIV only while DIV is low.
    task automatic fill();
        filling = 1'b1;
        repeat (FILL_EDGES) begin
            fill_clock <= 1'b1;
            @(posedge fill_clock);
            fill_clock <= 1'b0;
            @(negedge fill_clock);
        end
        wait (clk !== 1'b1);
        filling = 1'b0;
    endtask

    initial begin
        // read the word from sim_args
        if (!$value$plusargs("nint=%d", word_nint)) word_nint = 24;
        if (!$value$plusargs("frac=%d", word_frac)) word_frac = 6554;
        nint = word_nint[4:0];
        frac = word_frac[15:0];
        log_file = $fopen("requant2_moduli.log", "w");
        $fdisplay(log_file, "# nint %0d frac %0d", word_nint, word_frac);
        $fdisplay(log_file, "# time_ps modulus");
        $display("requant2_cosim: nint %0d frac %0d, moduli to requant2_moduli.log", word_nint, word_frac);

        // Reset and fill after the input events of time zero, which include an edge from a
        // bridge when DIV starts high
        #0.001 start_rst_n <= 1'b0;
        @(negedge start_rst_n);
        start_rst_n <= 1'b1;
        @(posedge start_rst_n);
        fill();
        started = 1'b1;
    end

    always @(posedge rst_n)
        if (started) fill();

    // log the modulus each edge registers, once the edge's updates are done
    wire [4:0] modulus = p + 5'd16;

    // Flush the previous edge's line here, because $fstrobe writes at the end of the time step.
    // Skip the edge that a bridge gives at time 0 when DIV starts high, before the start-up.
    always @(posedge clk) begin
        $fflush(log_file);
        if (started && !filling) begin
            edge_ps = longint'($realtime * 1000.0 + 0.5);
            $fstrobe(log_file, "%0d %0d", edge_ps, modulus);
        end
    end

endmodule
