// Synthesiser logic top
`timescale 1ns/1ps

module pll_logic #(
    parameter logic [4:0]  RESET_NINT = 5'd24,
    parameter logic [15:0] RESET_FRAC = 16'd6554,
    parameter int          LIN_DELAY = 4,
    parameter int          LINEAR_SETTLE_CYCLES = 512
) (
    input  logic        refck,
    input  logic        div,
    input  logic        rst_n,
    input  logic        early,
    input  logic        pwin,

    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    input  logic [31:0] bus_write_data,
    output logic [31:0] bus_read_data,

    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic [2:0]  scale,
    output logic        hold,
    output logic        lin,
    output logic [3:0]  p,
    output logic        locked
);

    localparam int COUNT_BITS = 10;
    localparam int ABOVE_BITS = 12;

    logic        refck_rst_n, div_rst_n;
    logic        early_sampled, pwin_sampled;
    logic [COUNT_BITS-1:0] div_count;

    logic        enable, auto_cal, relock, linear_enable;
    logic [2:0]  linear_steps;
    logic        linear_request;
    logic [LIN_DELAY-1:0] linear_delayed;
    logic [3:0]  modulus_p;
    logic [20:0] word, div_word;
    logic        word_commit, control_write, band_write, trim_write;
    logic        band_override, trim_override, icp_override;
    logic [3:0]  band_code;
    logic [4:0]  trim_code;
    logic [2:0]  icp_scale, table_scale;

    logic        lost, lock_arm;
    logic        search_start, search_done, search_fail;
    logic [3:0]  search_band, sequencer_band;
    logic        trim_start, trim_enable, trim_done, trim_finished;
    logic [4:0]  trim_search;
    logic        sequencer_hold, sequencer_linear, cal_done, cal_fail;
    logic        div_hold;
    logic        sweep, div_running, div_window, running, window;
    logic [ABOVE_BITS-1:0] above_gray, above;
    logic [20:0] modulator_word;

    // status that only the benches read
    /* verilator lint_off UNUSEDSIGNAL */
    logic        icp_write, search_busy, count_valid, trim_busy, word_busy;
    logic [COUNT_BITS-1:0] search_count;
    /* verilator lint_on UNUSEDSIGNAL */

    // release resets on each clock
    sync_bit refck_release (.clk(refck), .rst_n, .d(1'b1), .q(refck_rst_n));
    sync_bit div_release   (.clk(div),   .rst_n, .d(1'b1), .q(div_rst_n));

    // PFD levels, held from their decision to the next REF edge
    sync_bit #(.FALLING_CAPTURE(1'b1)) early_sync (
        .clk(refck), .rst_n(refck_rst_n), .d(early), .q(early_sampled)
    );
    sync_bit #(.FALLING_CAPTURE(1'b1)) pwin_sync (
        .clk(refck), .rst_n(refck_rst_n), .d(pwin), .q(pwin_sampled)
    );

    // DIV edges into REFCK
    gray_crossing #(.BITS(COUNT_BITS)) div_edges (
        .div, .div_rst_n, .refck, .refck_rst_n, .count(div_count)
    );

    regs #(.RESET_NINT(RESET_NINT), .RESET_FRAC(RESET_FRAC)) registers (
        .clk(refck), .rst_n(refck_rst_n),
        .bus_write, .bus_address, .bus_write_data, .bus_read_data,
        .enable, .auto_cal, .relock, .linear_enable, .linear_steps, .word, .word_commit,
        .control_write, .band_write, .trim_write, .icp_write,
        .band_override, .band_code, .trim_override, .trim_code, .icp_override, .icp_scale,
        .locked, .lost, .cal_done, .cal_fail, .trim_done(trim_finished), .linear(lin),
        .band, .trim, .scale
    );

    // the trim's wait runs from LIN at the PFD
    sequencer #(.LINEAR_SETTLE_CYCLES(LINEAR_SETTLE_CYCLES + LIN_DELAY + 1)) control (
        .clk(refck), .rst_n(refck_rst_n),
        .enable, .auto_cal, .relock, .linear_enable, .word, .word_commit,
        .control_write, .band_write, .trim_write, .band_override, .band_code, .trim_override,
        .locked, .lost, .search_done, .search_fail, .search_band, .trim_done,
        .hold(sequencer_hold), .linear(sequencer_linear), .lock_arm, .search_start, .trim_start,
        .trim_enable, .band(sequencer_band), .cal_done, .cal_fail, .trim_finished
    );

    bandsearch #(.COUNT_BITS(COUNT_BITS)) search (
        .clk(refck), .rst_n(refck_rst_n), .start(search_start), .word, .div_count,
        .band(search_band), .busy(search_busy), .done(search_done), .fail(search_fail),
        .count_valid, .count(search_count)
    );

    trim #(.COUNT_BITS(ABOVE_BITS)) up_trim (
        .clk(refck), .rst_n(refck_rst_n), .start(trim_start), .enable(trim_enable),
        .early(early_sampled), .window, .running, .above, .code(trim_search), .sweep,
        .busy(trim_busy), .done(trim_done)
    );

    // trim reference from the DIV side
    sync_bit #(.FALLING_CAPTURE(1'b1)) running_sync (
        .clk(refck), .rst_n(refck_rst_n), .d(div_running), .q(running)
    );
    sync_bit #(.FALLING_CAPTURE(1'b1)) window_sync (
        .clk(refck), .rst_n(refck_rst_n), .d(div_window), .q(window)
    );
    gray_capture #(.BITS(ABOVE_BITS)) above_crossing (
        .clk(refck), .rst_n(refck_rst_n), .gray(above_gray), .count(above)
    );

    lockdet #(.COUNT_BITS(COUNT_BITS)) lock_detector (
        .clk(refck), .rst_n(refck_rst_n), .arm(lock_arm), .div_count, .pwin(pwin_sampled),
        .linear(lin), .locked, .lost
    );

    pump_scale scale_table (.word, .scale(table_scale));

    // register the analog controls so that no mux glitch reaches them
    always_ff @(posedge refck or negedge refck_rst_n) begin
        if (!refck_rst_n) begin
            band  <= 4'd8;
            trim  <= 5'd16;
            scale <= 3'd4;
            hold  <= 1'b1;
        end else begin
            band  <= sequencer_band;
            trim  <= trim_override ? trim_code : trim_search;
            scale <= icp_override ? icp_scale : table_scale;
            hold  <= sequencer_hold;
        end
    end

    // The divider steps its phase by about D/2 first, and LIN follows once the shorter
    // periods reach the PFD, so the loop sees no phase step at the switch. LIN falls at once.
    always_ff @(posedge refck or negedge refck_rst_n) begin
        if (!refck_rst_n) begin
            linear_request <= 1'b0;
            linear_delayed <= '0;
            lin            <= 1'b0;
        end else begin
            linear_request <= sequencer_linear;
            linear_delayed <= LIN_DELAY'({linear_delayed, linear_request})
                              & {LIN_DELAY{sequencer_linear}};
            lin            <= linear_delayed[LIN_DELAY-1] && sequencer_linear;
        end
    end

    // frequency word and HOLD into the DIV domain
    word_handshake #(.RESET_WORD({RESET_NINT, RESET_FRAC})) word_crossing (
        .refck, .refck_rst_n, .word, .commit(word_commit), .busy(word_busy),
        .div, .div_rst_n, .div_word
    );

    sync_bit #(.RESET_VALUE(1'b1)) hold_sync (
        .clk(div), .rst_n(div_rst_n), .d(hold), .q(div_hold)
    );

    trim_reference #(.COUNT_BITS(ABOVE_BITS)) reference (
        .clk(div), .rst_n(div_rst_n), .request(sweep), .word(div_word), .p,
        .modulator_word, .running(div_running), .window(div_window), .above_gray
    );

    requant2 modulator (
        .clk(div), .rst_n(div_rst_n), .hold(div_hold),
        .nint(modulator_word[20:16]), .frac(modulator_word[15:0]), .p(modulus_p)
    );

    phase_step switch_step (
        .div, .div_rst_n, .linear(linear_request), .steps(linear_steps), .p_in(modulus_p), .p
    );

endmodule
