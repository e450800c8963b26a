// Requantizer wrapper for d_cosim
`timescale 1ns/1ps

module requant2_cosim (
    input  wire [2:0] control,  // {clk, rst_n, hold}
    output wire [3:0] p
);

    wire clk   = control[2];
    wire rst_n = control[1];
    wire hold  = control[0];

    logic [4:0]  nint;
    logic [15:0] frac;
    int          word_nint, word_frac, log_file;
    longint      edge_ps;

    // Pulse the core reset at 1 ps, whatever rst_n does, so that the reset load sees the word
    // read from sim_args. The falling edge d_cosim gives rst_n at time 0 races the initial block.
    logic start_pulse = 1'b0;
    logic start_done  = 1'b0;
    wire  core_rst_n  = start_done ? rst_n : !start_pulse;

    requant2 core (.clk, .rst_n(core_rst_n), .hold, .nint, .frac, .p);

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

        #0.001 start_pulse = 1'b1;
        #0.001 start_done = 1'b1;
    end

    // log the modulus each edge registers, once the edge's updates are done
    wire [4:0] modulus = p + 5'd16;

    // Flush the previous edge's line here, because $fstrobe writes at the end of the time step.
    // Skip the edge that a bridge gives at time 0 when DIV starts high, before the start pulse.
    always @(posedge clk) begin
        $fflush(log_file);
        if (start_done) begin
            edge_ps = longint'($realtime * 1000.0 + 0.5);
            $fstrobe(log_file, "%0d %0d", edge_ps, modulus);
        end
    end

endmodule
