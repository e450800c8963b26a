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

At the usual tolerance the truncation error control does not see the divider model's edge coming. Its DIV is a tanh of the phase less a threshold, and a 200 ps step can jump the whole 40 ps edge, which then lands on the time grid. Without the code models the same deck at trtol 7 needs a third of the points, and trtol has no effect at all while they are present. The REF edges and the divider model's word updates add breakpoints, but slower word ramps changed the count by less than 1 %. The rest of the points sit on the edges of REF and DIV and of the PFD's reset and window chain, about 115 a cycle, and the remaining 200 ps steps between them.

## Fix

The settling run sets xtrtol to 7 and guards the divider edge with a small Verilog-A module (benches/behavioural/edge_guard.va, compiled by openvaf at run time). It bounds the next step to 0.8 of the time left before the phase reaches the threshold, down to 6 ps, once the phase is within 1.5 cycles of it. The step stays at most 200 ps, because at 500 ps a PFD flop flipped state (see the note on that). The transistor runs take xtrtol 7 as well, so their steps stay at the oscillator fit's T/50. The REF edge is placed from a probe that stops itself at the first DIV edge (`.option autostop` on a `.meas`), so no run is repeated in full, and the settling run is 400 reference cycles (4 us) long, which leaves 50 cycles after the 3.5 us that the loop takes to settle. The lock phase that the ten transistor cycles start from is the mean corrected offset of its last 50 cycles.

| Settling run at tt | First loop | Same circuits, this fix | Present circuits |
|---|---|---|---|
| Time points (accepted / rejected) | about 105,000 / 30,000 | 59,541 / 9,952 | 68,025 / 14,335 |
| Transient iterations | about 500,000 | 296,723 | 340,487 |
| CPU | 778 s | 353 s | 490 s |
| Residual over the last 20 cycles | 15.1 ps | 9.1 ps | 9.0 ps |

With the first loop's oscillator fit, the run locked with a residual of 14.8 ps, a VTUNE trend of 0.38 mV a window and a settling time of 2.80 us, against 15.1 ps, 0.27 mV and 2.78 us at the tighter tolerance. The present PFD and pump add about 15 % more points, and each iteration costs more at ss (100 C) than at tt.

## CPU of the whole bench

The bench is meant to take at most 600 CPU s a corner, and it does not. The settling run still takes most of it, and the PFD's linear mode nearly doubled the transistors it carries (the PFD went from 176 to 330 MOSFETs, the settling run from about 300 to 460). Its count of iterations hardly moved, 272,350 before the linear mode and 284,286 after it at tt, but each costs more. The CPU figures of these notes come from a shared machine that ran other simulations at the same time (load average 4 to 6 on 8 cores), and the load time of one settling iteration varied between 1.2 and 2.5 ms with it.

| Change | Effect at tt |
|---|---|
| settling run of 400 reference cycles instead of 500 | 20 % fewer points; the loop settles by 3.5 us, and lock is judged over the last 100 cycles |
| oscillator settling run of 320 ns instead of 640 ns, polishing run of 100 ns instead of 150 ns | about 16,000 fewer oscillator points (see the note on the oscillator in the loop) |
| the two bands that aim the band search timed at 10 to 20 ns | half of that run |
| the run after each probe starts from the probe's solution (.nodeset) | its operating point in 5 s instead of 20 s |
| reltol 2e-3 in the settling run | 19 % fewer iterations, but its REF-to-DIV offsets moved by up to 26 ps (2.6 % of the step) over 1.5 us, so it was not kept |
| device bypass | the operating point failed and fell back to a transient operating point, slower than the whole run; not kept |

The final runs of the bench are listed in the note on the loop bench's figures.

## Run

`benches/pll_bench.py loop` at tt: the 300 ns runs in the first table, and the full settling runs, all on the schematic. The reltol and bypass trials ran the bench's own settling deck at tt for 1.5 us and 0.6 us.
