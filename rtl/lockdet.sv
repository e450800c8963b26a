// Lock detector
`timescale 1ns/1ps

module lockdet #(
    parameter int COUNT_BITS = 10,
    parameter int CLEAN_CYCLES = 256,
    parameter int PWIN_RUN = 4,
    parameter int SWITCH_MASK = 64
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  arm,
    input  logic [COUNT_BITS-1:0] div_count,
    input  logic                  pwin,
    input  logic                  linear,
    output logic                  locked,
    output logic                  lost
);

    localparam int CLEAN_BITS = $clog2(CLEAN_CYCLES);
    localparam int MASK_BITS = $clog2(SWITCH_MASK + 1);
    localparam logic [2:0] PWIN_LAST = 3'(PWIN_RUN - 1);

    logic [COUNT_BITS-1:0] ref_count, difference, difference_last, difference_locked;
    logic [COUNT_BITS-1:0] drift;
    logic [CLEAN_BITS-1:0] clean;
    logic [2:0]            pwin_cycles;
    logic [MASK_BITS-1:0]  mask;
    logic                  linear_last, pwin_seen;
    logic                  drifted, pwin_held;

    // REF minus DIV edges, never cleared
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ref_count <= '0;
        else        ref_count <= ref_count + 1'b1;

    assign difference = ref_count - div_count;

    // drift of 2 or more from the difference at lock, either way
    assign drift   = difference - difference_locked;
    assign drifted = !(drift == '0 || drift == 1 || drift == '1);

    // REF starts at the edge of the linear-mode window, so PWIN is ignored while it moves in
    assign pwin_seen = pwin && mask == '0;
    assign pwin_held = pwin_seen && pwin_cycles == PWIN_LAST;

    // start the mask as the PFD enters its linear mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            linear_last <= 1'b0;
            mask        <= '0;
        end else begin
            linear_last <= linear;
            if (linear && !linear_last) mask <= MASK_BITS'(SWITCH_MASK);
            else if (mask != '0)        mask <= mask - 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference_last   <= '0;
            difference_locked <= '0;
            clean             <= '0;
            pwin_cycles       <= '0;
            locked            <= 1'b0;
            lost              <= 1'b0;
        end else begin
            difference_last <= difference;
            lost            <= 1'b0;

            // count PWIN cycles in a row
            if (!pwin_seen)                    pwin_cycles <= '0;
            else if (pwin_cycles != PWIN_LAST) pwin_cycles <= pwin_cycles + 1'b1;

            if (!arm) begin
                clean  <= '0;
                locked <= 1'b0;
            end else if (!locked) begin
                // qualify on clean cycles in a row
                if (pwin_seen || difference != difference_last) begin
                    clean <= '0;
                end else if (clean == CLEAN_BITS'(CLEAN_CYCLES - 1)) begin
                    locked            <= 1'b1;
                    difference_locked <= difference;
                end else begin
                    clean <= clean + 1'b1;
                end
            end else if (drifted || pwin_held) begin
                locked <= 1'b0;
                lost   <= 1'b1;
                clean  <= '0;
            end
        end
    end

endmodule
