// Register block bench
`timescale 1ns/1ps

module control_regs_tb;

    logic        refck = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b1;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_address = 3'd6;
    logic [31:0] bus_write_data = '0;
    wire  [31:0] bus_read_data;
    wire  [3:0]  band;
    wire  [4:0]  trim;
    wire  [2:0]  scale;
    wire         hold, lin, locked;
    wire  [3:0]  p;
    int          errors = 0;

    pll_logic dut (
        .refck, .div, .rst_n, .early(1'b0), .pwin(1'b0),
        .bus_write, .bus_address, .bus_write_data, .bus_read_data,
        .band, .trim, .scale, .hold, .lin, .p, .locked
    );

    always #5 refck = ~refck;
    always #4.3 div = ~div;

    task automatic write(input logic [2:0] address, input logic [31:0] data);
        @(negedge refck);
        bus_address = address;
        bus_write_data = data;
        bus_write = 1'b1;
        @(negedge refck);
        bus_write = 1'b0;
        bus_address = 3'd6;
    endtask

    task automatic expect_read(input logic [2:0] address, input logic [31:0] mask,
                               input logic [31:0] wanted, input string what);
        @(negedge refck);
        bus_address = address;
        #1;
        if ((bus_read_data & mask) !== wanted) begin
            $display("control_regs_tb: FAIL %s: read %h, expected %h", what, bus_read_data & mask,
                     wanted);
            errors++;
        end else begin
            $display("control_regs_tb: %s", what);
        end
        bus_address = 3'd6;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (4) @(negedge refck);

        // reset values
        expect_read(0, 32'h1ff, 32'h137,
                    "CTRL resets to enable, calibration, relock, order 2, linear mode, step 4");
        expect_read(1, 32'h1f, 32'd24, "NINT resets to 24");
        expect_read(2, 32'hffff, 32'd6554, "FRAC resets to 6554");

        // a NINT outside 23..24 is refused at the FRAC write
        write(1, 32'd25);
        write(2, 32'd1234);
        expect_read(6, 32'h20, 32'h20, "NINT 25 sets the error bit");
        expect_read(2, 32'hffff, 32'd6554, "NINT 25 commits no FRAC");
        if (dut.word_crossing.div_word !== {5'd24, 16'd6554}) begin
            $display("control_regs_tb: FAIL the refused word reached DIV");
            errors++;
        end

        // NINT travels with FRAC
        write(1, 32'd23);
        expect_read(2, 32'hffff, 32'd6554, "NINT alone commits nothing");
        write(2, 32'd65470);
        expect_read(6, 32'h20, 32'h0, "a good commit clears the error bit");
        expect_read(2, 32'hffff, 32'd65470, "FRAC 65470 committed");
        repeat (10) @(negedge refck);
        if (dut.word_crossing.div_word !== {5'd23, 16'd65470}) begin
            $display("control_regs_tb: FAIL DIV holds %h", dut.word_crossing.div_word);
            errors++;
        end else begin
            $display("control_regs_tb: NINT and FRAC reach DIV as one word");
        end

        // overrides read back and drive the outputs
        write(4, 32'h100 | 32'd9);
        write(5, 32'h100 | 32'd2);
        repeat (3) @(negedge refck);
        expect_read(4, 32'h11f, 32'h109, "TRIM override reads back");
        if (trim !== 5'd9 || scale !== 3'd2) begin
            $display("control_regs_tb: FAIL overrides give T %0d, S %0d", trim, scale);
            errors++;
        end else begin
            $display("control_regs_tb: T and S follow their overrides");
        end

        $display("control_regs_tb: %0d errors", errors);
        $finish;
    end

endmodule
