// Gray count into REFCK
`timescale 1ns/1ps

module gray_capture #(
    parameter int BITS = 12
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [BITS-1:0] gray,
    output logic [BITS-1:0] count
);

    logic [BITS-1:0] captured, resolved;

    // The Gray word moves on DIV edges near the rising REFCK edge, so it is captured on the
    // falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) captured <= '0;
        else        captured <= gray;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) resolved <= '0;
        else        resolved <= captured;

    // convert back to binary
    function automatic logic [BITS-1:0] to_binary(input logic [BITS-1:0] code);
        logic [BITS-1:0] value;
        value[BITS-1] = code[BITS-1];
        for (int k = BITS - 2; k >= 0; k--)
            value[k] = value[k+1] ^ code[k];
        return value;
    endfunction

    assign count = to_binary(resolved);

endmodule
