// Second-order successive requantizer
`timescale 1ns/1ps

module requant2 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    output logic [3:0]  p
);

    localparam int STAGES = 16;
    localparam int WORD_BITS = 21;
    localparam int LFSR_BITS = 127;
    localparam int LFSR_NEAR_LAG = 64;
    localparam int FRESH_BITS = 3 * STAGES;

    // One 127-bit Fibonacci LFSR (x^127 + x^63 + 1) serves every stage. It advances 48 bits
    // a cycle so that each stage gets three bits no other stage or cycle uses, and one long
    // sequence cannot hand two stages overlapping stretches the way short per-stage LFSRs can.
    // The seed is the first 127 fraction bits of sqrt(2).
    localparam logic [LFSR_BITS-1:0] LFSR_SEED = 127'h3504f333f9de6484597d89b3754abe9f;

    logic [WORD_BITS-1:0] word;
    assign word = {nint, frac};

    // stage state
    logic [WORD_BITS-1:0] x [STAGES];
    logic signed [2:0]    d [STAGES];
    logic signed [2:0]    v [STAGES];
    logic [LFSR_BITS-1:0] lfsr;

    // stage outputs
    wire [WORD_BITS-1:0] y [STAGES];
    wire signed [2:0]    t [STAGES];

    genvar j;
    generate
        for (j = 0; j < STAGES; j++) begin : stage
            wire                        sign_bit, magnitude_a, magnitude_b;
            wire [1:0]                  magnitude;
            wire                        negative;
            wire signed [3:0]           s;
            wire signed [WORD_BITS+1:0] sum;

            assign {magnitude_b, magnitude_a, sign_bit} = lfsr[3*j +: 3];

            // give t the parity of d + x, with |t| = 2 on a quarter of the even cycles
            assign magnitude = (d[j][0] ^ x[j][0]) ? 2'd1 :
                               (magnitude_a && magnitude_b) ? 2'd2 : 2'd0;

            // oppose v, toss a coin when v is zero
            assign negative = (v[j] > 0) || (v[j] == 0 && !sign_bit);
            assign t[j] = negative ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});

            // add s and halve
            assign s    = t[j] - d[j];
            assign sum  = $signed({2'b00, x[j]}) + s;
            assign y[j] = sum[WORD_BITS:1];
        end
    endgenerate

    // Reset loads the word as if every s were 0. The load is asynchronous, so nint and frac
    // must be steady when rst_n falls, because simulation samples them only at that edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < STAGES; k++) begin
                x[k] <= word >> k;
                d[k] <= '0;
                v[k] <= '0;
            end
            lfsr <= LFSR_SEED;
            p    <= 4'(nint - 5'd16);
        end else begin
            // move each word one stage on
            x[0] <= word;
            for (int k = 1; k < STAGES; k++)
                x[k] <= y[k-1];

            // update running sums
            for (int k = 0; k < STAGES; k++) begin
                d[k] <= t[k];
                v[k] <= v[k] + t[k];
            end

            // draw 48 fresh bits and register P
            lfsr <= {lfsr[LFSR_BITS-FRESH_BITS-1:0],
                     lfsr[LFSR_BITS-1 -: FRESH_BITS] ^ lfsr[LFSR_NEAR_LAG-1 -: FRESH_BITS]};
            p    <= hold ? 4'd3 : 4'(y[STAGES-1] - 21'd16);
        end
    end

endmodule
