// DIV edge count crossing to REFCK
`timescale 1ns/1ps

module gray_crossing #(
    parameter int BITS = 10
) (
    input  logic            div,
    input  logic            div_rst_n,
    input  logic            refck,
    input  logic            refck_rst_n,
    output logic [BITS-1:0] count
);

    logic [BITS-1:0] binary, gray, captured, resolved;
    logic [BITS-1:0] binary_next;

    // count DIV edges, Gray copy registered beside the binary count
    assign binary_next = binary + 1'b1;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // In lock the DIV edges sit near the rising REFCK edge, so the Gray word is captured on
    // the falling edge, half a reference period away from them.
    always_ff @(negedge refck or negedge refck_rst_n)
        if (!refck_rst_n) captured <= '0;
        else              captured <= gray;

    always_ff @(posedge refck or negedge refck_rst_n)
        if (!refck_rst_n) resolved <= '0;
        else              resolved <= captured;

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
