// Register block
`timescale 1ns/1ps

module regs #(
    parameter logic [4:0]  RESET_NINT = 5'd24,
    parameter logic [15:0] RESET_FRAC = 16'd6554
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    // no register is wider than 16 bits
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] bus_write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] bus_read_data,

    output logic        enable,
    output logic        auto_cal,
    output logic        relock,
    output logic        linear_enable,
    output logic [2:0]  linear_steps,
    output logic [20:0] word,
    output logic        word_commit,
    output logic        control_write,
    output logic        band_write,
    output logic        trim_write,
    output logic        icp_write,
    output logic        band_override,
    output logic [3:0]  band_code,
    output logic        trim_override,
    output logic [4:0]  trim_code,
    output logic        icp_override,
    output logic [2:0]  icp_scale,

    input  logic        locked,
    input  logic        lost,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        trim_done,
    input  logic        linear,
    input  logic [3:0]  band,
    input  logic [4:0]  trim,
    input  logic [2:0]  scale
);

    localparam logic [2:0] CTRL = 3'd0, NINT = 3'd1, FRAC = 3'd2, BAND = 3'd3,
                           TRIM = 3'd4, ICP = 3'd5, STATUS = 3'd6;

    logic [1:0] order;
    logic [4:0] nint_shadow;
    logic       lost_sticky, word_error;
    logic       nint_valid;
    logic [15:0] frac;

    assign nint_valid = nint_shadow == 5'd23 || nint_shadow == 5'd24;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            auto_cal      <= 1'b1;
            relock        <= 1'b1;
            order         <= 2'd2;
            linear_enable <= 1'b1;
            linear_steps  <= 3'd4;
            nint_shadow   <= RESET_NINT;
            word          <= {RESET_NINT, RESET_FRAC};
            band_override <= 1'b0;
            band_code     <= 4'd0;
            trim_override <= 1'b0;
            trim_code     <= 5'd16;
            icp_override  <= 1'b0;
            icp_scale     <= 3'd4;
            lost_sticky   <= 1'b0;
            word_error    <= 1'b0;
            word_commit   <= 1'b0;
            control_write <= 1'b0;
            band_write    <= 1'b0;
            trim_write    <= 1'b0;
            icp_write     <= 1'b0;
        end else begin
            word_commit   <= 1'b0;
            control_write <= 1'b0;
            band_write    <= 1'b0;
            trim_write    <= 1'b0;
            icp_write     <= 1'b0;

            if (lost) lost_sticky <= 1'b1;

            if (bus_write) begin
                case (bus_address)
                    CTRL: begin
                        {linear_steps, linear_enable, order, relock, auto_cal, enable} <= bus_write_data[8:0];
                        control_write <= 1'b1;
                    end
                    NINT: nint_shadow <= bus_write_data[4:0];
                    // FRAC commits NINT with it, and a NINT outside 23..24 commits nothing
                    FRAC: begin
                        if (nint_valid) begin
                            word        <= {nint_shadow, bus_write_data[15:0]};
                            word_commit <= 1'b1;
                            word_error  <= 1'b0;
                        end else begin
                            word_error <= 1'b1;
                        end
                    end
                    BAND: begin
                        band_code     <= bus_write_data[3:0];
                        band_override <= bus_write_data[8];
                        band_write    <= 1'b1;
                    end
                    TRIM: begin
                        trim_code     <= bus_write_data[4:0];
                        trim_override <= bus_write_data[8];
                        trim_write    <= 1'b1;
                    end
                    ICP: begin
                        icp_scale    <= bus_write_data[2:0];
                        icp_override <= bus_write_data[8];
                        icp_write    <= 1'b1;
                    end
                    STATUS: if (bus_write_data[1] && !lost) lost_sticky <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // reads
    assign frac = word[15:0];

    always_comb begin
        bus_read_data = '0;
        case (bus_address)
            CTRL:    bus_read_data       = {23'd0, linear_steps, linear_enable, order, relock, auto_cal,
                                            enable};
            NINT:    bus_read_data       = {27'd0, nint_shadow};
            FRAC:    bus_read_data       = {16'd0, frac};
            BAND:    bus_read_data       = {23'd0, band_override, 4'd0, band_code};
            TRIM:    bus_read_data       = {23'd0, trim_override, 3'd0, trim_code};
            ICP:     bus_read_data       = {23'd0, icp_override, 5'd0, icp_scale};
            STATUS:  bus_read_data       = {5'd0, scale, 3'd0, trim, 4'd0, band, 1'b0, linear, word_error,
                                            trim_done, cal_fail, cal_done, lost_sticky, locked};
            default: ;
        endcase
    end

endmodule
