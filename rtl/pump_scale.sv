// Pump scale from the frequency word
`timescale 1ns/1ps

module pump_scale (
    input  logic [20:0] word,
    output logic [2:0]  scale
);

    // First word of each scale, rising, entry 0 rightmost
    localparam int ENTRIES = 1;
    localparam logic [21*ENTRIES-1:0] FIRST_WORD = {21'd0};
    localparam logic [3*ENTRIES-1:0]  SCALE      = {3'd4};

    always_comb begin
        scale = SCALE[2:0];
        for (int k = 1; k < ENTRIES; k++)
            if (word >= FIRST_WORD[21*k +: 21]) scale = SCALE[3*k +: 3];
    end

endmodule
