// Frequency word handshake to DIV
`timescale 1ns/1ps

module word_handshake #(
    parameter int WORD_BITS = 21,
    parameter logic [WORD_BITS-1:0] RESET_WORD = '0
) (
    input  logic                 refck,
    input  logic                 refck_rst_n,
    input  logic [WORD_BITS-1:0] word,
    input  logic                 commit,
    output logic                 busy,
    input  logic                 div,
    input  logic                 div_rst_n,
    output logic [WORD_BITS-1:0] div_word
);

    logic [WORD_BITS-1:0] held_word;
    logic                 request, pending, acknowledge_seen;
    logic                 request_seen, request_last, acknowledge;

    // send side on REFCK
    sync_bit acknowledge_sync (
        .clk(refck), .rst_n(refck_rst_n), .d(acknowledge), .q(acknowledge_seen)
    );

    // A word committed while one is in flight waits, and only the newest is sent.
    always_ff @(posedge refck or negedge refck_rst_n) begin
        if (!refck_rst_n) begin
            held_word <= RESET_WORD;
            request   <= 1'b0;
            pending   <= 1'b0;
        end else begin
            if (request == acknowledge_seen && (pending || commit)) begin
                held_word <= word;
                request   <= ~request;
                pending   <= 1'b0;
            end else if (commit) begin
                pending <= 1'b1;
            end
        end
    end

    assign busy = pending || (request != acknowledge_seen);

    // receive side on DIV, the whole word in one edge
    sync_bit request_sync (
        .clk(div), .rst_n(div_rst_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_word     <= RESET_WORD;
            request_last <= 1'b0;
            acknowledge  <= 1'b0;
        end else begin
            request_last <= request_seen;
            if (request_seen != request_last) begin
                div_word    <= held_word;
                acknowledge <= ~acknowledge;
            end
        end
    end

endmodule
