// Time-step guard for the phase-domain divider
`include "disciplines.vams"

// The divider model's edge is a steep function of the oscillator phase, which the
// truncation-error control does not see coming at XSPICE's usual tolerance. This
// module bounds the next time step to a fraction of the time left before the phase
// reaches the threshold, so a step never lands across the edge.
module edge_guard(phase, threshold);
  inout phase, threshold;
  electrical phase, threshold;

  parameter real frequency = 2.41e9 from (0:inf);
  parameter real fraction = 0.8 from (0:1);
  parameter real finest = 6e-12 from (0:inf);
  parameter real reach = 1.5 from (0:inf);

  real distance;

  analog begin
    distance = abs(V(phase, threshold));
    if (distance < reach)
      $bound_step(max(finest, fraction * distance / frequency));
  end
endmodule
