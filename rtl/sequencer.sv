// Start-up and relock sequencer
`timescale 1ns/1ps

module sequencer #(
    parameter int SETTLE_CYCLES = 100,
    parameter int LINEAR_SETTLE_CYCLES = 512,
    // 10 MHz in units of the word (1.526 kHz)
    parameter int SPARE = 6554
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        auto_cal,
    input  logic        relock,
    input  logic        linear_enable,
    input  logic [20:0] word,
    input  logic        word_commit,
    input  logic        control_write,
    input  logic        band_write,
    input  logic        trim_write,
    input  logic        band_override,
    input  logic [3:0]  band_code,
    input  logic        trim_override,

    input  logic        locked,
    input  logic        lost,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  search_band,
    input  logic        trim_done,

    output logic        hold,
    output logic        linear,
    output logic        lock_arm,
    output logic        search_start,
    output logic        trim_start,
    output logic        trim_enable,
    output logic [3:0]  band,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        trim_finished
);

    localparam int TIMER_BITS = $clog2(SETTLE_CYCLES > LINEAR_SETTLE_CYCLES ? SETTLE_CYCLES
                                                                            : LINEAR_SETTLE_CYCLES);

    typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, CLOSE, SWITCH, TRIM, LOCKED, FAIL} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [3:0]            band_held;
    logic [20:0]           search_word;
    logic [20:0]           word_step;
    logic                  far_step, restart, retrim, closed, linear_on;

    // distance of the committed word from the target of the last search
    assign word_step = (word > search_word) ? word - search_word : search_word - word;
    assign far_step  = word_step > 21'(SPARE);

    assign restart = control_write || band_write ||
                     (word_commit && (state == FAIL ||
                                      (auto_cal && !band_override && (state == SEARCH || far_step))));
    assign retrim  = trim_write || word_commit;
    assign closed  = state == CLOSE || state == SWITCH || state == TRIM || state == LOCKED;

    assign hold        = !closed;
    assign linear      = linear_on && closed;
    assign lock_arm    = closed;
    assign trim_enable = state == TRIM || state == LOCKED;
    assign band        = (state == SEARCH) ? search_band : band_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SETTLE;
            timer         <= '0;
            band_held     <= 4'd8;
            search_word   <= '0;
            search_start  <= 1'b0;
            trim_start    <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            trim_finished <= 1'b0;
            linear_on     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start   <= 1'b0;

            if (!enable) begin
                state         <= IDLE;
                trim_finished <= 1'b0;
                linear_on     <= 1'b0;
            end else if (restart || state == IDLE) begin
                state         <= SETTLE;
                timer         <= '0;
                trim_finished <= 1'b0;
                linear_on     <= 1'b0;
            end else begin
                case (state)
                    // hold VTUNE at VMID while bias, oscillator and filter settle
                    SETTLE: begin
                        if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                            if (auto_cal && !band_override) begin
                                search_start <= 1'b1;
                                search_word  <= word;
                                cal_done     <= 1'b0;
                                cal_fail     <= 1'b0;
                                state        <= SEARCH;
                            end else begin
                                band_held <= band_code;
                                state     <= CLOSE;
                            end
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    SEARCH: if (search_done) begin
                        band_held <= search_band;
                        if (search_fail) begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end else begin
                            cal_done <= 1'b1;
                            state    <= CLOSE;
                        end
                    end

                    // acquire with the tri-state PFD, then trim once
                    CLOSE: begin
                        if (lost) begin
                            linear_on <= 1'b0;
                            if (relock) begin
                                state <= SETTLE;
                                timer <= '0;
                            end
                        end else if (locked) begin
                            if (linear_enable) begin
                                linear_on <= 1'b1;
                                timer     <= '0;
                                state     <= SWITCH;
                            end else if (trim_override) begin
                                state <= LOCKED;
                            end else begin
                                trim_start <= 1'b1;
                                state      <= TRIM;
                            end
                        end
                    end

                    // The lock point moves by half the PFD's linear-mode delay, so hold the
                    // trim off until the loop has settled there
                    SWITCH: begin
                        if (lost) begin
                            linear_on <= 1'b0;
                            timer     <= '0;
                            if (relock) state <= SETTLE;
                            else        state <= CLOSE;
                        end else if (retrim) begin
                            timer <= '0;
                        end else if (timer == TIMER_BITS'(LINEAR_SETTLE_CYCLES - 1)) begin
                            if (trim_override) begin
                                state <= LOCKED;
                            end else begin
                                trim_start <= 1'b1;
                                state      <= TRIM;
                            end
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    // T stays frozen until lock is lost or a word or trim is written
                    TRIM, LOCKED: begin
                        if (lost) begin
                            trim_finished <= 1'b0;
                            linear_on     <= 1'b0;
                            timer         <= '0;
                            if (relock) state <= SETTLE;
                            else        state <= CLOSE;
                        end else if (retrim) begin
                            trim_finished <= 1'b0;
                            state         <= CLOSE;
                        end else if (trim_done) begin
                            trim_finished <= 1'b1;
                            state         <= LOCKED;
                        end
                    end

                    // wait for a new word or a control write
                    FAIL: ;

                    default: state <= SETTLE;
                endcase
            end
        end
    end

endmodule
