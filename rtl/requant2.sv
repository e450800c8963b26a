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
    localparam int PERIOD_BITS = 16;
    localparam int LFSR_BITS = 127;
    localparam int LFSR_NEAR_LAG = 64;
    localparam int FRESH_BITS = 3 * STAGES;
    localparam logic [3:0] P_PARKED = 4'd3;

    // One 127-bit Fibonacci LFSR (x^127 + x^63 + 1) serves every stage. It advances 48 bits
    // a cycle so that each stage gets three bits no other stage or cycle uses, and one long
    // sequence cannot hand two stages overlapping stretches the way short per-stage LFSRs can.
    // The seed is the first 127 fraction bits of sqrt(2).
    localparam logic [LFSR_BITS-1:0] LFSR_SEED = 127'h3504f333f9de6484597d89b3754abe9f;

    // release reset on DIV
    logic core_rst_n;

    reset_sync release_sync (.clk, .rst_n, .sync_rst_n(core_rst_n));

    // An integer part other than 23 or 24 is moved to the nearest legal word, so that the
    // modulus stays within 20 to 28 whatever the inputs
    logic [WORD_BITS-1:0] word;

    always_comb begin
        if (nint < 5'd23)
            word = {5'd23, 16'h0000};
        else if (nint > 5'd24)
            word = {5'd24, 16'hffff};
        else
            word = {nint, frac};
    end

    // period count and LFSR
    logic [PERIOD_BITS-1:0] count;
    logic [LFSR_BITS-1:0]   lfsr;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            count <= '0;
            lfsr  <= LFSR_SEED;
        end else begin
            count <= count + 1'b1;
            lfsr  <= {lfsr[LFSR_BITS-FRESH_BITS-1:0],
                      lfsr[LFSR_BITS-1 -: FRESH_BITS] ^ lfsr[LFSR_NEAR_LAG-1 -: FRESH_BITS]};
        end
    end

    genvar j;
    generate
        for (j = 0; j < STAGES; j++) begin : stage
            localparam int BITS = WORD_BITS - j;

            // Sample held at the stage input, its tags, and the stage's running sums. A return
            // to the reference can take v to +-4, hence its fourth bit.
            logic [BITS-1:0]   x;
            logic              valid;
            logic              last;
            logic signed [2:0] d;
            logic signed [3:0] v;
            logic signed [2:0] reference;

            wire                   sign_bit, magnitude_a, magnitude_b;
            wire                   odd, negative;
            wire [1:0]             magnitude;
            wire signed [2:0]      free, returned, t;
            wire signed [3:0]      s;
            wire [BITS-2:0]        y;

            // sum is even, and its top two bits are known zero because y < 2^(BITS-1)
            /* verilator lint_off UNUSEDSIGNAL */
            wire signed [BITS+1:0] sum;
            /* verilator lint_on UNUSEDSIGNAL */

            assign {magnitude_b, magnitude_a, sign_bit} = lfsr[3*j +: 3];

            // give t the parity of d + x, with |t| = 2 on a quarter of the even cycles
            assign odd       = d[0] ^ x[0];
            assign magnitude = odd ? 2'd1 : (magnitude_a && magnitude_b) ? 2'd2 : 2'd0;

            // oppose v, toss a coin when v is zero
            assign negative = (v > 0) || (v == 0 && !sign_bit);
            assign free     = negative ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});

            // On the period's last sample return to the reference. A word that changed during
            // the period can leave the input sum odd, and then the nearer value of the other
            // parity becomes the reference.
            assign returned = (reference[0] == odd) ? reference :
                              (reference == 3'sd2)  ? 3'sd1 :
                              (reference == -3'sd2) ? -3'sd1 :
                              sign_bit              ? reference + 3'sd1 : reference - 3'sd1;

            assign t = !valid ? 3'sd0 : last ? returned : free;

            // add s and halve
            assign s   = t - d;
            assign sum = $signed({2'b00, x}) + {{(BITS-2){s[3]}}, s};
            assign y   = sum[BITS-1:1];

            // update running sums
            always_ff @(posedge clk or negedge core_rst_n) begin
                if (!core_rst_n) begin
                    d         <= '0;
                    v         <= '0;
                    reference <= '0;
                end else begin
                    d <= t;
                    v <= v + t;
                    if (valid && last)
                        reference <= t;
                end
            end

            // take the next sample
            if (j == 0) begin : first
                always_ff @(posedge clk or negedge core_rst_n) begin
                    if (!core_rst_n) begin
                        x     <= '0;
                        valid <= 1'b0;
                        last  <= 1'b0;
                    end else begin
                        x     <= word;
                        valid <= 1'b1;
                        last  <= &count;
                    end
                end
            end else begin : later
                always_ff @(posedge clk or negedge core_rst_n) begin
                    if (!core_rst_n) begin
                        x     <= '0;
                        valid <= 1'b0;
                        last  <= 1'b0;
                    end else begin
                        x     <= stage[j-1].y;
                        valid <= stage[j-1].valid;
                        last  <= stage[j-1].last;
                    end
                end
            end
        end
    endgenerate

    // register P, parked while the pipeline fills and while HOLD is asserted
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n)
            p <= P_PARKED;
        else if (hold || !stage[STAGES-1].valid)
            p <= P_PARKED;
        else
            p <= 4'(stage[STAGES-1].y - 5'd16);
    end

endmodule
