// Reset test of the logic top
`timescale 1ns/1ps

module reset_tb;

    logic        refck = 1'b0;
    logic        div = 1'b0;
    logic        rst_n;
    logic        early = 1'b0;
    logic        pwin = 1'b0;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_address = 3'd6;
    logic [31:0] bus_write_data = '0;
    logic        div_running = 1'b0;

    wire  [31:0] bus_read_data;
    wire  [3:0]  band;
    wire  [4:0]  trim;
    wire  [2:0]  scale;
    wire         hold;
    wire         lin;
    wire  [3:0]  p;
    wire         locked;

    int unknown = 0;
    int checks = 0;

    pll_logic dut (
        .refck, .div, .rst_n, .early, .pwin,
        .bus_write, .bus_address, .bus_write_data, .bus_read_data,
        .band, .trim, .scale, .hold, .lin, .p, .locked
    );

    always #5 refck = ~refck;
    always #4.1 if (div_running) div = ~div;

    // count every output that is unknown at one check
    task automatic check(input string moment);
        int earlier;
        earlier = unknown;
        for (int address = 0; address < 8; address++) begin
            bus_address = 3'(address);
            #0.1;
            if ($isunknown(bus_read_data)) begin
                $display("reset_tb: %s: bus_read_data unknown at address %0d", moment, address);
                unknown++;
            end
        end
        bus_address = 3'd6;
        if ($isunknown(band))   begin $display("reset_tb: %s: band unknown", moment);   unknown++; end
        if ($isunknown(trim))   begin $display("reset_tb: %s: trim unknown", moment);   unknown++; end
        if ($isunknown(scale))  begin $display("reset_tb: %s: scale unknown", moment);  unknown++; end
        if ($isunknown(hold))   begin $display("reset_tb: %s: hold unknown", moment);   unknown++; end
        if ($isunknown(lin))    begin $display("reset_tb: %s: lin unknown", moment);    unknown++; end
        if ($isunknown(p))      begin $display("reset_tb: %s: p unknown", moment);      unknown++; end
        if ($isunknown(locked)) begin $display("reset_tb: %s: locked unknown", moment); unknown++; end
        checks++;
        if (unknown == earlier) $display("reset_tb: %s: every output known", moment);
    endtask

    initial begin
        // Power up with reset unknown, then assert it, with DIV stopped throughout
        #0.5 rst_n = 1'b0;
        #0.5 check("reset asserted, DIV stopped");
        repeat (5) @(negedge refck);
        check("five REFCK cycles in reset, DIV stopped");
        rst_n = 1'b1;
        repeat (20) @(negedge refck);
        check("after release, DIV still stopped");
        div_running = 1'b1;
        repeat (20) @(negedge refck);
        check("DIV running after release");

        // reset again with DIV running
        rst_n = 1'b0;
        repeat (5) @(negedge refck);
        check("second reset, DIV running");
        rst_n = 1'b1;
        repeat (300) @(negedge refck);
        check("300 cycles after the second release");

        $display("reset_tb: %0d checks, %0d unknown outputs", checks, unknown);
        $finish;
    end

endmodule
