// Control logic harness
`timescale 1ns/1ps

module control_harness #(
    parameter int LIN_DELAY = 4
);

    // Edge times come from the cocotb side once a reference cycle, as delays in ps from the
    // falling REF edge that opens the cycle.
    logic        base = 1'b0;
    logic        ref_clock = 1'b0;
    logic        refck = 1'b0;
    logic        div = 1'b0;
    logic        early = 1'b0;
    logic        pwin = 1'b0;
    logic        rst_n = 1'b1;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_address = 3'd6;
    logic [31:0] bus_write_data = '0;
    longint      schedule = 0;
    integer      ref_delay_ps = 2000;
    integer      refck_delay_ps = 2000;

    wire  [31:0] bus_read_data;
    wire  [3:0]  band;
    wire  [4:0]  trim;
    wire  [2:0]  scale;
    wire         hold;
    wire         lin;
    wire  [3:0]  p;
    wire         locked;
    logic [3:0]  p_before = '0;

    // Packed into one two-state word for one fast read a cycle. An int carries no unknown
    // bit, so the cocotb side reads the outputs themselves now and then.
    int          status;
    always @* status = {lin, p_before, p, hold, locked, band, trim, scale, bus_read_data[6:0]};

    pll_logic #(.LIN_DELAY(LIN_DELAY)) logic_top (
        .refck, .div, .rst_n, .early, .pwin,
        .bus_write, .bus_address, .bus_write_data, .bus_read_data,
        .band, .trim, .scale, .hold, .lin, .p, .locked
    );

    // reference and logic clock, both delayed from one base clock
    always #5 base = ~base;
    always @(base) ref_clock <= #(ref_delay_ps * 1ps) base;
    always @(base) refck <= #(refck_delay_ps * 1ps) base;

    // modulus registered at the edge before the latest one
    always @(posedge div) p_before <= p;

    // DIV edges in the low word, EARLY and PWIN in the high word, one write a cycle
    always @(schedule) begin
        if (schedule[2:1] >= 2'd1) begin
            div <= #(schedule[16:3] * 1ps) 1'b1;
            div <= #((schedule[16:3] + 3000) * 1ps) 1'b0;
        end
        if (schedule[2:1] >= 2'd2) begin
            div <= #(schedule[30:17] * 1ps) 1'b1;
            div <= #((schedule[30:17] + 3000) * 1ps) 1'b0;
        end
        if (schedule[32]) begin
            early <= #(schedule[48:35] * 1ps) schedule[33];
            pwin  <= #(schedule[48:35] * 1ps) schedule[34];
        end
    end

endmodule
