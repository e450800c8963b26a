# Time points of the settling run

## What failed

The settling run at tt spent 778 CPU s, 559 of them loading devices, over about 135,000 time points of which 22 % were rejected. The whole loop bench took 1279 to 1606 CPU s a corner, against a budget of 600.

## Cause

XSPICE sets the truncation tolerance trtol to 1 (option xtrtol) whenever code models are in the circuit, seven times tighter than the usual 7. Runs of 300 ns at tt from the first loop's start, each compared with a run at reltol 1e-4 and a 50 ps maximum step, showed where the points came from:

| Settings | Transient iterations | Largest phase error | DIV edge error |
|---|---|---|---|
| First loop: xtrtol 1, step at most 200 ps | 31,604 | 1.3 ps | 5.8 ps |
| xtrtol 7 | 16,020 | 51 ps | 85 ps |
| xtrtol 7, edge guard | 18,838 | 0.9 ps | 0.8 ps |
| xtrtol 7, edge guard, step at most 500 ps | 16,407 | 1.5 ps | 1.4 ps |
| xtrtol 1, reltol 3e-3 | 21,961 | | 24 ps |
| xtrtol 7, Gear | 23,827 | 8.6 ps | 8.4 ps |

At the usual tolerance the truncation error control does not see the divider model's edge coming. Its DIV is a tanh of the phase less a threshold, and a 200 ps step can jump the whole 40 ps edge, which then lands on the time grid. Without the code models the same deck at trtol 7 needs a third of the points, and trtol has no effect at all while they are present. The REF edges and the divider model's word updates add breakpoints, but slower word ramps changed the count by less than 1 %.

## Fix

The settling run sets xtrtol to 7 and guards the divider edge with a small Verilog-A module (benches/behavioural/edge_guard.va, compiled by openvaf at run time). It bounds the next step to 0.8 of the time left before the phase reaches the threshold, down to 6 ps, once the phase is within 1.5 cycles of it. The step stays at most 200 ps, because at 500 ps a PFD flop flipped state (see the note on that). The transistor runs take xtrtol 7 as well, so their steps stay at the oscillator fit's T/50.

The REF edge is placed from a probe that stops itself at the first DIV edge (`.option autostop` on a `.meas`), so no run is repeated in full.

| Run at tt | Before | After |
|---|---|---|
| Settling run, time points (accepted / rejected) | about 105,000 / 30,000 | 59,541 / 9,952 |
| Settling run, transient iterations | about 500,000 | 296,723 |
| Settling run, CPU | 778 s | 353 s |
| Settled offset, largest distance from its mean over the last 20 cycles | 15.1 ps | 9.1 ps |

The run to 5 us with the first loop's oscillator fit locked with a residual of 14.8 ps, a VTUNE trend of 0.38 mV a window and a settling time of 2.80 us, against 15.1 ps, 0.27 mV and 2.78 us from the first loop's run at the tighter tolerance.

## Run

`benches/pll_bench.py loop` at tt: the 300 ns runs in the table, and the full settling runs before and after, all on the schematic.
