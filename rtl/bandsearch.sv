// Band search by frequency count
`timescale 1ns/1ps

module bandsearch #(
    parameter int COUNT_BITS = 10,
    parameter int SETTLE_CYCLES = 16,
    parameter int WINDOW_CYCLES = 256,
    // 25 MHz in units of the word (1.526 kHz)
    parameter int REACH = 16384
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [20:0]           word,
    input  logic [COUNT_BITS-1:0] div_count,
    output logic [3:0]            band,
    output logic                  busy,
    output logic                  done,
    output logic                  fail,
    output logic                  count_valid,
    output logic [COUNT_BITS-1:0] count
);

    localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + WINDOW_CYCLES);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, FINISH} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] count_start;
    logic [3:0]            code, bit_mask, trial;
    logic                  final_count;
    logic                  low_seen, high_seen;
    logic [COUNT_BITS-1:0] low_count, high_count;
    logic [22:0]           scaled, low_scaled, high_scaled;
    logic [22:0]           low_distance, high_distance;
    logic                  slow;

    // A count reaches the word's scale as count * 19 * 256, since f = count * 19 * fref / 256
    function automatic logic [22:0] to_word(input logic [COUNT_BITS-1:0] edges);
        return ({13'd0, edges} << 12) + ({13'd0, edges} << 9) + ({13'd0, edges} << 8);
    endfunction

    function automatic logic [22:0] distance(input logic [22:0] a, input logic [22:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    assign scaled        = to_word(count);
    assign slow          = scaled <= {2'b00, word};
    assign low_scaled    = to_word(low_count);
    assign high_scaled   = to_word(high_count);
    assign low_distance  = distance(low_scaled, {2'b00, word});
    assign high_distance = distance(high_scaled, {2'b00, word});

    assign busy = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            count_start <= '0;
            count       <= '0;
            count_valid <= 1'b0;
            code        <= '0;
            bit_mask    <= '0;
            trial       <= '0;
            final_count <= 1'b0;
            low_seen    <= 1'b0;
            high_seen   <= 1'b0;
            low_count   <= '0;
            high_count  <= '0;
            band        <= 4'd8;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_valid <= 1'b0;

            case (state)
                IDLE: if (start) begin
                    code        <= '0;
                    bit_mask    <= 4'b1000;
                    trial       <= 4'b1000;
                    band        <= 4'b1000;
                    final_count <= 1'b0;
                    low_seen    <= 1'b0;
                    high_seen   <= 1'b0;
                    fail        <= 1'b0;
                    timer       <= '0;
                    state       <= SETTLE;
                end

                // let the oscillator settle on the new band
                SETTLE: begin
                    if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                        timer       <= '0;
                        count_start <= div_count;
                        state       <= COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // count DIV edges over the window
                COUNT: begin
                    if (timer == TIMER_BITS'(WINDOW_CYCLES - 1)) begin
                        count       <= div_count - count_start;
                        count_valid <= 1'b1;
                        state       <= DECIDE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                DECIDE: begin
                    if (final_count) begin
                        low_count <= count;
                        low_seen  <= 1'b1;
                        state     <= FINISH;
                    end else begin
                        // keep the bit while the trial band is at or below the target
                        if (slow) begin
                            code      <= trial;
                            low_count <= count;
                            low_seen  <= 1'b1;
                        end else begin
                            high_count <= count;
                            high_seen  <= 1'b1;
                        end

                        if (bit_mask != 4'b0001) begin
                            bit_mask <= bit_mask >> 1;
                            trial    <= (slow ? trial : code) | (bit_mask >> 1);
                            band     <= (slow ? trial : code) | (bit_mask >> 1);
                            timer    <= '0;
                            state    <= SETTLE;
                        end else begin
                            state <= FINISH;
                        end
                    end
                end

                // The last rejected trial is always code + 1 and the last kept one is code,
                // so only band 0 can be missing a count.
                FINISH: begin
                    if (!low_seen) begin
                        final_count <= 1'b1;
                        band        <= 4'd0;
                        timer       <= '0;
                        state       <= SETTLE;
                    end else begin
                        state <= IDLE;
                        done  <= 1'b1;
                        if (!high_seen || low_distance <= high_distance) begin
                            band <= code;
                            fail <= low_distance > 23'(REACH);
                        end else begin
                            band <= code + 1'b1;
                            fail <= high_distance > 23'(REACH);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
