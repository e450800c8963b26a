// Two-flop synchroniser
`timescale 1ns/1ps

module sync_bit #(
    parameter bit RESET_VALUE = 1'b0,
    parameter bit FALLING_CAPTURE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic captured;

    // Capture on the falling edge where the input moves near the rising edge
    generate
        if (FALLING_CAPTURE) begin : falling
            always_ff @(negedge clk or negedge rst_n)
                if (!rst_n) captured <= RESET_VALUE;
                else        captured <= d;
        end else begin : rising
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) captured <= RESET_VALUE;
                else        captured <= d;
        end
    endgenerate

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= RESET_VALUE;
        else        q <= captured;

endmodule
