// Pump up-current trim
`timescale 1ns/1ps

module trim #(
    parameter int WINDOW_BITS = 12,
    parameter int SETTLE = 512,
    parameter int SWITCH_SETTLE = 256,
    parameter int MARGIN = 32,
    parameter int COUNT_BITS = 12,
    parameter logic [4:0] MIDDLE = 5'd16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  enable,
    input  logic                  early,
    input  logic                  window,
    input  logic                  running,
    input  logic [COUNT_BITS-1:0] above,
    output logic [4:0]            code,
    output logic                  sweep,
    output logic                  busy,
    output logic                  done
);

    localparam int WINDOW = 1 << WINDOW_BITS;
    localparam int HALF = WINDOW / 2;

    // Sample the DIV count clear of the cycles it counts, allowing for both crossings
    localparam int GUARD = 8;
    localparam int OPEN = SETTLE - GUARD;
    localparam int DECIDE = WINDOW - MARGIN + GUARD;

    logic [WINDOW_BITS-1:0] local_cycle;
    logic [COUNT_BITS-1:0]  early_count, above_start, above_count;
    logic signed [COUNT_BITS:0] difference, kept_difference;
    logic [4:0]             kept, bit_mask;
    logic                   window_seen, running_seen, opened, finishing, tested;
    logic                   opening, counted, raise, nearer;

    // a window opens on the DIV side
    assign opening = running && (!running_seen || window != window_seen);

    assign counted = (local_cycle >= WINDOW_BITS'(SETTLE) && local_cycle < WINDOW_BITS'(HALF)) ||
                     (local_cycle >= WINDOW_BITS'(HALF + SWITCH_SETTLE) &&
                      local_cycle < WINDOW_BITS'(WINDOW - MARGIN));

    // EARLY over the cycles in which the DIV side counted t above its mean
    assign above_count = above - above_start;
    assign difference  = $signed({1'b0, early_count}) - $signed({1'b0, above_count});
    assign raise       = difference > 0;

    // On the last bit keep whichever of the two codes left the smaller difference
    assign nearer = tested && -difference < kept_difference;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code            <= MIDDLE;
            kept            <= '0;
            kept_difference <= '0;
            bit_mask        <= '0;
            local_cycle     <= '0;
            early_count     <= '0;
            above_start     <= '0;
            window_seen     <= 1'b0;
            running_seen    <= 1'b0;
            opened          <= 1'b0;
            finishing       <= 1'b0;
            tested          <= 1'b0;
            sweep           <= 1'b0;
            busy            <= 1'b0;
            done            <= 1'b0;
        end else if (!enable) begin
            sweep <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else if (start) begin
            kept        <= '0;
            tested      <= 1'b0;
            bit_mask    <= 5'b10000;
            code        <= 5'b10000;
            window_seen  <= window;
            running_seen <= running;
            opened       <= 1'b0;
            finishing    <= 1'b0;
            sweep       <= 1'b1;
            busy        <= 1'b1;
            done        <= 1'b0;
        end else if (busy && finishing) begin
            // done once the modulator has dropped its word offset
            if (!running) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end else if (busy) begin
            local_cycle  <= local_cycle + 1'b1;
            window_seen  <= window;
            running_seen <= running;
            if (counted && early)
                early_count <= early_count + 1'b1;

            // Restart the count on each window, and wait for the next one if the offset stops
            if (opening) begin
                opened      <= 1'b1;
                local_cycle <= '0;
                early_count <= '0;
            end else if (!running) begin
                opened <= 1'b0;
            end

            if (opened && local_cycle == WINDOW_BITS'(OPEN))
                above_start <= above;

            // decide one bit, then wait for the next window
            if (opened && local_cycle == WINDOW_BITS'(DECIDE)) begin
                opened   <= 1'b0;
                bit_mask <= bit_mask >> 1;
                if (bit_mask == 5'b00001) begin
                    code      <= (raise || nearer) ? code : kept;
                    sweep     <= 1'b0;
                    finishing <= 1'b1;
                end else begin
                    if (raise) begin
                        kept            <= code;
                        kept_difference <= difference;
                        tested          <= 1'b1;
                    end
                    code <= (raise ? code : kept) | (bit_mask >> 1);
                end
            end
        end
    end

endmodule
