# PFD flop flips on a long time step

## What failed

A settling run at tt with a maximum time step of 500 ps (and XSPICE's truncation tolerance set back to 7) read unlocked. Twice in 550 reference cycles VTUNE fell by about 30 mV within one cycle and the corrected REF-to-DIV offset jumped by 150 ps, then recovered over some 20 cycles. The VTUNE trend over the last 100 cycles was 3.1 mV a window.

## Cause

The DIV flop of the PFD set itself with no clock edge. After the reset at 3221.8 ns its clock input stayed high for 4 ns, and ngspice stepped from 3225.236 ns to 3225.620 ns in one 384 ps step. At the new time point the Newton iteration settled on the flop's other stable state, so DN went high with DIV already high and stayed on until the next REF edge, a DN pulse of about 5 ns. With long steps the capacitors' companion conductances are small, so a latch can land in either of its states. The same circuit at steps of 200 ps or less never showed it.

## Fix

The settling run keeps its maximum step at 200 ps. The truncation tolerance stays at 7, with the divider model's edge guard in place of the tighter tolerance (see the note on the settling run's time points).

## Run

`benches/pll_bench.py loop` settling run at tt, 5.5 us: maximum step 500 ps (unlocked, VTUNE dips at cycles 322 and 445) and 200 ps (locked, residual 14.8 ps, VTUNE trend 0.38 mV a window, settling 2.80 us), both with the oscillator fit of the first loop. A rerun to 3.26 us saved the PFD's inner nodes and showed the flop's output rising at 3225.62 ns.
