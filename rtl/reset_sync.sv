// Reset synchroniser
`ifndef RESET_SYNC_SV
`define RESET_SYNC_SV
`timescale 1ns/1ps

// The guard lets the d_cosim wrapper include this file where its build lists only
// requant2.sv and the wrapper.
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic sync_rst_n
);

    logic first;

    // assert at once, release on the second clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first      <= 1'b0;
            sync_rst_n <= 1'b0;
        end else begin
            first      <= 1'b1;
            sync_rst_n <= first;
        end
    end

endmodule

`endif
