// Fine time steps inside two windows
`include "disciplines.vams"

// A long oscillator run takes coarse steps while its slow bias nodes settle and
// the kit's 50 steps a cycle inside the windows that are measured.
module step_window(node);
  inout node;
  electrical node;

  parameter real first_start = 0 from [0:inf);
  parameter real first_stop = 0 from [0:inf);
  parameter real second_start = 0 from [0:inf);
  parameter real second_stop = 0 from [0:inf);
  parameter real finest = 8e-12 from (0:inf);

  analog begin
    if (($abstime >= first_start && $abstime < first_stop)
        || ($abstime >= second_start && $abstime < second_stop))
      $bound_step(finest);
    I(node) <+ 0;
  end
endmodule
