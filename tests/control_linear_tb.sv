// Linear mode sequence bench
`timescale 1ns/1ps

module control_linear_tb;

    logic        refck = 1'b0;
    logic        div = 1'b0;
    logic        div_running = 1'b1;
    logic        rst_n = 1'b1;
    logic        pwin = 1'b0;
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
    int          cycle = 0;
    int          lin_high_in_hold = 0;
    int          locked_at, lin_at, trim_at, lost_at, lin_fall_at;

    pll_logic dut (
        .refck, .div, .rst_n, .early(1'b0), .pwin,
        .bus_write, .bus_address, .bus_write_data, .bus_read_data,
        .band, .trim, .scale, .hold, .lin, .p, .locked
    );

    // DIV in step with REFCK, so the edge difference holds still
    always #5 refck = ~refck;
    initial begin
        #2;
        forever #5 if (div_running) div = ~div; else div = 1'b0;
    end

    // LIN must never be high while HOLD is asserted
    always @(posedge refck) begin
        cycle++;
        if (hold && lin) lin_high_in_hold++;
    end

    task automatic write(input logic [2:0] address, input logic [31:0] data);
        @(negedge refck);
        bus_address = address;
        bus_write_data = data;
        bus_write = 1'b1;
        @(negedge refck);
        bus_write = 1'b0;
        bus_address = 3'd6;
    endtask

    // a CTRL write restarts the sequence, which drops LIN with HOLD
    task automatic restart(input logic [31:0] data);
        write(3'd0, data);
        repeat (3) @(negedge refck);
        if (lin !== 1'b0 || hold !== 1'b1) begin
            $display("control_linear_tb: FAIL a CTRL write left LIN %b, HOLD %b", lin, hold);
            errors++;
        end
    endtask

    task automatic fail(input string what);
        $display("control_linear_tb: FAIL %s", what);
        errors++;
    endtask

    task automatic pass(input string what);
        $display("control_linear_tb: %s", what);
    endtask

    // wait for LIN or the lock flag to reach a level, and return the cycle it came in
    task automatic wait_for(input string name, input logic level, input int limit, output int at);
        at = -1;
        for (int count = 0; count < limit; count++) begin
            @(posedge refck);
            #0.1;
            if ((name == "lin" ? lin : locked) === level) begin
                at = cycle;
                return;
            end
        end
    endtask

    task automatic expect_status_lin(input logic level, input string what);
        @(negedge refck);
        #0.1;
        if (bus_read_data[6] !== level) fail({what, ": STATUS lin bit wrong"});
    endtask

    logic trim_started;
    always @(posedge refck) if (dut.control.trim_start) trim_started <= 1'b1;

    // DIV periods shortened by the phase step
    int shortened = 0;
    int lin_rises = 0;
    always @(posedge div) if (dut.p !== dut.modulus_p) shortened++;
    always @(posedge lin) lin_rises++;

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (4) @(negedge refck);

        // band fixed, no search, relock on
        write(3'd0, 32'h135);
        trim_started = 1'b0;

        // lock, then LIN, then the trim after the settling wait
        wait_for("locked", 1'b1, 2000, locked_at);
        if (locked_at < 0) fail("never locked");
        if (lin !== 1'b0) fail("LIN high before the lock flag");
        wait_for("lin", 1'b1, 20, lin_at);
        if (lin_at < 0) fail("LIN did not rise after lock");
        else pass($sformatf("LIN rises %0d cycles after the lock flag", lin_at - locked_at));
        expect_status_lin(1'b1, "after the switch");
        repeat (20) @(negedge refck);
        if (shortened != 4) fail($sformatf("the switch shortened %0d DIV periods, not 4", shortened));
        else pass("the switch shortens 4 DIV periods by one VCO cycle each");
        trim_at = -1;
        for (int count = 0; count < 1000 && trim_at < 0; count++) begin
            @(posedge refck);
            #0.1;
            if (trim_started) trim_at = cycle;
        end
        if (trim_at < 0) fail("the trim never started");
        else if (trim_at - lin_at < 512) fail($sformatf("the trim started %0d cycles after LIN", trim_at - lin_at));
        else pass($sformatf("the trim starts %0d cycles after LIN", trim_at - lin_at));

        // PWIN inside the switch mask is ignored
        restart(32'h135);
        trim_started = 1'b0;
        wait_for("lin", 1'b1, 2000, lin_at);
        @(negedge refck) pwin = 1'b1;
        repeat (40) @(negedge refck);
        pwin = 1'b0;
        repeat (40) @(negedge refck);
        if (locked !== 1'b1 || lin !== 1'b1) fail("PWIN during the mask dropped lock");
        else pass("40 cycles of PWIN just after the switch keep lock and LIN");

        // PWIN after the mask is a loss of lock, which drops LIN with HOLD
        @(negedge refck) pwin = 1'b1;
        wait_for("lin", 1'b0, 20, lin_fall_at);
        @(negedge refck) pwin = 1'b0;
        if (lin_fall_at < 0) fail("PWIN after the mask left LIN high");
        else pass("PWIN after the mask drops lock and LIN");
        if (hold !== 1'b1) fail("no new search after the loss");

        // a drift of the edge difference drops LIN too, and LIN returns after relock
        wait_for("lin", 1'b1, 2000, lin_at);
        if (lin_at < 0) fail("LIN did not return after relock");
        else pass("LIN returns after relock");
        repeat (600) @(negedge refck);
        div_running = 1'b0;
        repeat (3) @(negedge refck);
        div_running = 1'b1;
        wait_for("lin", 1'b0, 20, lin_fall_at);
        if (lin_fall_at < 0) fail("a drift of 3 edges left LIN high");
        else pass("a drift of 3 edges drops LIN");
        wait_for("lin", 1'b1, 2000, lin_at);

        // without relock the loop stays closed in the tri-state mode
        restart(32'h131);
        wait_for("lin", 1'b1, 2000, lin_at);
        repeat (10) @(negedge refck);
        div_running = 1'b0;
        repeat (3) @(negedge refck);
        div_running = 1'b1;
        wait_for("lin", 1'b0, 20, lin_fall_at);
        repeat (5) @(negedge refck);
        if (lin_fall_at < 0 || hold !== 1'b0) fail("without relock LIN should drop with the loop closed");
        else pass("without relock LIN drops and HOLD stays low");
        wait_for("lin", 1'b1, 2000, lin_at);
        if (lin_at < 0) fail("LIN did not return after lock came back");
        else pass("LIN returns once lock comes back");

        // linear mode disabled: lock and trim with LIN low throughout
        restart(32'h115);
        trim_started = 1'b0;
        wait_for("locked", 1'b1, 2000, locked_at);
        for (int count = 0; count < 1000; count++) begin
            @(posedge refck);
            #0.1;
            if (lin !== 1'b0) begin
                fail("LIN rose with linear mode disabled");
                break;
            end
        end
        if (!trim_started) fail("no trim with linear mode disabled");
        if (shortened != 4 * lin_rises)
            fail($sformatf("%0d DIV periods shortened in all, expected %0d", shortened, 4 * lin_rises));
        else pass("linear mode disabled: lock and trim with LIN low");
        expect_status_lin(1'b0, "linear mode disabled");

        // a disabled block holds LIN low
        write(3'd0, 32'h134);
        repeat (20) @(negedge refck);
        if (lin !== 1'b0 || hold !== 1'b1) fail("a disabled block must park with LIN low");
        else pass("disabled: HOLD asserted, LIN low");

        if (lin_high_in_hold != 0) fail($sformatf("LIN high with HOLD in %0d cycles", lin_high_in_hold));
        else pass("LIN never high while HOLD is asserted");

        $display("control_linear_tb: %0d errors", errors);
        $finish;
    end

endmodule
