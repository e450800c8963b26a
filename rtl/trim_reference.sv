// Trim reference count on DIV
`timescale 1ns/1ps

module trim_reference #(
    parameter int WINDOW_BITS = 12,
    parameter int SETTLE = 512,
    parameter int SWITCH_SETTLE = 256,
    parameter int MARGIN = 32,
    parameter int OFFSET_BITS = 6,
    parameter int LATENCY = 17,
    parameter int COUNT_BITS = 12,
    parameter int SUM_SHIFT = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  request,
    input  logic [20:0]           word,
    input  logic [3:0]            p,
    output logic [20:0]           modulator_word,
    output logic                  running,
    output logic                  window,
    output logic [COUNT_BITS-1:0] above_gray
);

    localparam int WINDOW = 1 << WINDOW_BITS;
    localparam int HALF = WINDOW / 2;
    localparam int OFFSET = 1 << OFFSET_BITS;

    // The offset may switch only on blocks of 2^16 / OFFSET samples, so that every stage of
    // the requantizer still sees an even input sum over each period and returns exactly
    localparam int BLOCK_BITS = 16 - OFFSET_BITS;

    localparam int T_BITS = 22;
    localparam int SUM_BITS = T_BITS - SUM_SHIFT + WINDOW_BITS;

    logic                   count_rst_n, requested;
    logic [15:0]            position, lagged;
    logic                   window_end, period_end, block_end;
    logic [WINDOW_BITS-1:0] place;
    logic                   allowed, tracking, taking, counting;
    logic signed [20:0]     offset_in, offset_out;

    logic signed [5:0]        whole;
    logic signed [T_BITS-1:0] step, t, correction;
    logic signed [SUM_BITS-1:0] sum;
    logic [COUNT_BITS-1:0]    above, above_next;

    sync_bit request_sync (.clk, .rst_n, .d(request), .q(requested));

    // Count samples beside the requantizer. Its reset is released through the same
    // synchroniser from the same rst_n, so the two counts stay equal.
    reset_sync count_release (.clk, .rst_n, .sync_rst_n(count_rst_n));

    always_ff @(posedge clk or negedge count_rst_n)
        if (!count_rst_n) position <= '0;
        else              position <= position + 1'b1;

    // the P now registered belongs to the sample that entered LATENCY edges ago
    assign lagged = position - 16'(LATENCY);

    // the P now registered ends a window, a period, a block
    assign window_end = &lagged[WINDOW_BITS-1:0];
    assign period_end = &lagged;
    assign block_end  = &lagged[BLOCK_BITS-1:0];

    // Near either end of the word range one side of the offset would leave it, and the
    // requantizer would clamp that word, so the trim runs there without the offset
    assign allowed = word >= 21'((23 << 16) + OFFSET) && word <= 21'((25 << 16) - 1 - OFFSET);

    // up for the first half of each window, down for the second
    assign offset_in  = (taking && allowed) ? (position[WINDOW_BITS-1] ? -21'(OFFSET) : 21'(OFFSET))
                                            : '0;
    assign offset_out = (running && allowed) ? (lagged[WINDOW_BITS-1] ? -21'(OFFSET) : 21'(OFFSET))
                                             : '0;
    assign modulator_word = word + offset_in;

    // Start on a window once t has been tracked over a whole window, stop on a block. A
    // period may open with a step of t, where a word written during the last period left
    // a stage unable to return, so the window that opens a period is never counted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            taking <= 1'b0;
        else if (requested && tracking && !taking && &position[WINDOW_BITS-1:0] && !(&position))
            taking <= 1'b1;
        else if (!requested && taking && &position[BLOCK_BITS-1:0])
            taking <= 1'b0;
    end

    // Follow at the output. The window bit toggles on each later window that has the mean
    // of a whole window behind it, so that only one of the two bits moves on any edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            window  <= 1'b0;
        end else begin
            if (block_end)
                running <= taking;
            if (window_end && !period_end && running && taking && tracking)
                window <= ~window;
        end
    end

    // step of t, the running sum of N less the word of its sample
    assign whole = $signed({2'b00, p}) + 6'sd16 - $signed({1'b0, word[20:16]});
    assign step  = T_BITS'($signed({whole, 16'h0000})) - T_BITS'($signed({1'b0, word[15:0]}))
                   - T_BITS'(offset_out);

    // Re-base t on the mean of the last window, half an LSB of the sum added back to undo
    // its truncation
    assign correction = (T_BITS'(sum >>> WINDOW_BITS) <<< SUM_SHIFT) + T_BITS'(1 << (SUM_SHIFT - 1));

    // Track t from the first window after the request. A word written meanwhile drops the
    // request, and the 17 samples that the pipeline holds would otherwise step t.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tracking <= 1'b0;
            t        <= '0;
            sum      <= '0;
        end else if (!requested) begin
            tracking <= 1'b0;
        end else if (window_end && !tracking) begin
            tracking <= 1'b1;
            t        <= '0;
            sum      <= '0;
        end else if (tracking) begin
            t   <= (lagged[WINDOW_BITS-1:0] == '0) ? t + step - correction : t + step;
            sum <= (lagged[WINDOW_BITS-1:0] == '0) ? SUM_BITS'(t >>> SUM_SHIFT)
                                                   : sum + SUM_BITS'(t >>> SUM_SHIFT);
        end
    end

    // count samples above the mean in the counted part of each window
    assign place    = lagged[WINDOW_BITS-1:0];
    assign counting = running && ((place >= WINDOW_BITS'(SETTLE) && place < WINDOW_BITS'(HALF)) ||
                                  (place >= WINDOW_BITS'(HALF + SWITCH_SETTLE) &&
                                   place < WINDOW_BITS'(WINDOW - MARGIN)));
    assign above_next = above + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above      <= '0;
            above_gray <= '0;
        end else if (counting && t > 0) begin
            above      <= above_next;
            above_gray <= above_next ^ (above_next >> 1);
        end
    end

endmodule
