// Pump up-current trim
`timescale 1ns/1ps

module trim #(
    parameter int DECISION_CYCLES = 4096,
    parameter int SETTLE_CYCLES = 512,
    parameter logic [4:0] MIDDLE = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic       early,
    output logic [4:0] code,
    output logic       busy,
    output logic       done
);

    localparam int TIMER_BITS = $clog2(DECISION_CYCLES);
    localparam int COUNTED = DECISION_CYCLES - SETTLE_CYCLES;

    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] early_count;
    logic [4:0]            kept, bit_mask;
    logic                  raise;

    // REF ahead of DIV in most counted cycles means the up current is short
    assign raise = early_count > TIMER_BITS'(COUNTED / 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= MIDDLE;
            kept        <= '0;
            bit_mask    <= '0;
            timer       <= '0;
            early_count <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else if (!enable) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            kept        <= '0;
            bit_mask    <= 5'b10000;
            code        <= 5'b10000;
            timer       <= '0;
            early_count <= '0;
            busy        <= 1'b1;
            done        <= 1'b0;
        end else if (busy) begin
            // count EARLY once the loop has settled on the trial code
            timer <= timer + 1'b1;
            if (timer >= TIMER_BITS'(SETTLE_CYCLES) && early)
                early_count <= early_count + 1'b1;

            // decide one bit
            if (timer == TIMER_BITS'(DECISION_CYCLES - 1)) begin
                timer       <= '0;
                early_count <= '0;
                bit_mask    <= bit_mask >> 1;
                if (bit_mask == 5'b00001) begin
                    code <= raise ? code : kept;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    kept <= raise ? code : kept;
                    code <= (raise ? code : kept) | (bit_mask >> 1);
                end
            end
        end
    end

endmodule
