// Divider phase step at the linear-mode switch
`timescale 1ns/1ps

module phase_step (
    input  logic       div,
    input  logic       div_rst_n,
    input  logic       linear,
    input  logic [2:0] steps,
    input  logic [3:0] p_in,
    output logic [3:0] p
);

    logic       linear_div, linear_last;
    logic [2:0] remaining;

    // In lock DIV sits on the REFCK edge that moves LIN, so LIN is captured half a cycle away
    sync_bit #(.FALLING_CAPTURE(1'b1)) linear_sync (
        .clk(div), .rst_n(div_rst_n), .d(linear), .q(linear_div)
    );

    // shorten the next periods by one VCO cycle each as LIN rises
    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            linear_last <= 1'b0;
            remaining   <= '0;
        end else begin
            linear_last <= linear_div;
            if (linear_div && !linear_last) remaining <= steps;
            else if (remaining != '0)        remaining <= remaining - 1'b1;
        end
    end

    assign p = p_in - {3'd0, remaining != '0};

endmodule
