// Wrapper check bench
`timescale 1ns/1ps

module requant2_cosim_tb;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    wire [3:0] p;
    int cycles, reset_ps;

    requant2_cosim wrapper (.control({clk, rst_n, 1'b0}), .p);

    // Drive DIV as the loop decks do: high from time zero, reset released after reset_ps
    // (0 ties it high as the model run does), then edges every 10 ns
    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
        if (!$value$plusargs("reset_ps=%d", reset_ps)) reset_ps = 2100;
        $display("requant2_cosim_tb: %0d edges, reset released at %0d ps", cycles, reset_ps);
        if (reset_ps == 0)
            rst_n = 1'b1;
        else
            fork
                #(reset_ps / 1000.0) rst_n = 1'b1;
            join_none
        #5 clk = 1'b0;
        repeat (cycles) begin
            #3 clk = 1'b1;
            #5 clk = 1'b0;
            #2;
        end
        $finish;
    end

endmodule
