// Divider thresholds with the requantizer
`timescale 1ps/1ps

// One Icarus image serves a whole ngspice run, so the requantizer runs here beside the
// divider model. The wrapper resets the requantizer at start. DIV is high while the
// phase lies between rise and fall, and both move only on DIV's own edges, because a
// delay inside Icarus runs ahead of ngspice's time steps.
module loop_logic_model (input wire div, output reg [15:0] rise, output reg [15:0] fall);
  parameter integer LATENCY = 1;

  wire [3:0] p;
  reg [4:0] moduli [0:3];
  reg [4:0] next;
  integer index;

  requant2_cosim logic_core (.control({div, 1'b1, 1'b0}), .p);

  initial begin
    rise = 16'd24;
    fall = 16'd36;
    for (index = 0; index < 4; index = index + 1)
      moduli[index] = 5'd24;
  end

  // queue the moduli registered at earlier edges
  always @(posedge div) begin
    for (index = 3; index > 0; index = index - 1)
      moduli[index] = moduli[index - 1];
    moduli[0] = p + 5'd16;
  end

  // place the next period once this one is half done
  always @(negedge div) begin
    next = (LATENCY == 1) ? p + 5'd16 : moduli[(LATENCY > 1) ? LATENCY - 2 : 0];
    rise = rise + moduli[LATENCY - 1];
    fall = rise + next / 2;
  end
endmodule
