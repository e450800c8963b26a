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
| device bypass from the probe's solution | kept in the settling run, see below |

The final runs of the bench are listed in the note on the loop bench's figures.

## Profile of one run at tt

The bench prints the CPU of every ngspice run it makes, with the time points, rejected points and iterations of each run whose deck reports them. These are the runs of one bench at tt on the schematic, with the load average of the machine at 3 to 6. The settling run without bypass comes from a run of the bench just before it, which was stopped after its settling run, and its CPU is the simulator's own elapsed time, with one thread.

| Run | CPU (s) | Time points (rejected) | Iterations |
|---|---|---|---|
| band_spread (bands 4 and 11, 20 ns) | 14.7 | | |
| band_9 (bands 9 and 10) | 31.4 | | |
| osc_steady (320 ns, two windows at T/50) | 70.0 | 25,065 (11) | 101,088 |
| osc_polish (140 ns) | 23.6 | 8,875 (6) | 34,292 |
| filter_ac | 0.7 | | |
| pump_curve, LIN low | 48.6 | | |
| settle_probe | 13.7 | 99 (8) | 301 |
| settle, without bypass | 1117 | 68,623 (12,533) | 284,286 |
| settle, with bypass | 902.5 | 68,599 (12,498) | 284,108 |
| pump_curve_lin, LIN high | 35.0 | | |
| cycles_probe | 157.8 | 752 (0) | 2,766 |
| cycles | 342.9 | 13,793 (7) | 52,104 |

The settling run is half to two thirds of the bench. Its matrix loads took 803 of its 1117 s, the factorisations and solutions 223 s, and the truncation checks 20 s. Over the first 500 ns a reference cycle held about 140 points: about 55 within 1 ns of the REF edge, where the DIV edge, the PFD's reset and its window chain fall, about 35 within 0.5 ns of the falling edges of REF and DIV with the requantizer's word updates, and about 50 in the rest of the cycle, 34 of them steps of 200 ps.

## Device bypass

The settling run sets `.option bypass=1`, so that ngspice skips the load of a device whose terminal voltages have not moved since its last evaluation. Most of the PFD's and the pump's devices sit still for most of a cycle, and the load time of the settling run fell from 803 to 617 s, with the same time points and iterations. An earlier trial failed because the operating point with bypass does not converge from scratch. It now starts from the probe's solution as a .nodeset, while the probe itself runs without bypass.

| Settling run at tt | Without bypass | With bypass |
|---|---|---|
| CPU (s) | 1117 | 902.5 |
| locked | 1 | 1 |
| residual over the last 20 cycles (ps) | 5.09 | 5.31 |
| VTUNE trend (mV a window) | 0.154 | 0.102 |
| settling time (us) | 3.49 | 3.47 |
| mean corrected offset of the last 50 cycles (ps) | -15.26 | -14.47 |

Over the first 500 ns the DIV edges of the two runs part by at most 3.1 ps, against 1.3 ps between the sparse and the KLU solver on the same deck. Bypass stays out of every run that carries the transistor oscillator. In the polishing run of the oscillator at tt it let VTUNE drift from 0.902 to 0.729 V in 140 ns, with VTUNE fed from a fixed CP through R3, and the oscillator ran 20 MHz slow. Most likely the skipped evaluations leave the varactor's charge unbalanced. The pump bench's curve broke with bypass as well, so the pump curves keep it off.

Two more settings were tried on the first 500 ns of the settling deck at tt and not kept. KLU cut the factor and solve time from 26 to 15 s, but it cannot place a .nodeset in this circuit, and bypass needs one. An abstol of 1e-10 A left the iterations unchanged (37,484 against 37,638).

The transistor probe spends about 135 of its 158 s in the operating point, where dynamic and true gmin stepping fail at tt before source stepping finds it. A .nodeset of the bias, PFD, pump and filter nodes from the settling probe's solution did not let Newton converge directly. Gmin stepping ran again and had taken 80 s when the trial was stopped, so it was not kept. Turning gmin stepping off in the transistor runs would save this time at tt, but at ff source stepping fails on the same deck (see the comment at CYCLE_OPTIONS in the bench), and that corner has not been run with it. The probe now starts from a .nodeset that also holds the divider's own operating point and the PFD in the cycles' linear mode, and converges by plain Newton steps (see the note on the loop bench's CPU time).

## Where the bench stands

At tt the bench took 1644 CPU s with bypass in the settling run, against 1925 s in the last run before it, and it still misses its target of 1000 s. The settling run (917 s with its probe and logic build), the transistor probe's operating point (about 135 s) and the ten cycles at T/50 (343 s) are what remains. Neither the run's length nor its maximum step was changed, because the settling time of 3.5 us leaves 50 cycles of the 400 and a PFD flop flips at longer steps.

## Run

`benches/pll_bench.py loop` at tt: the 300 ns runs in the first table, and the full settling runs, all on the schematic. The reltol and first bypass trials ran the bench's own settling deck at tt for 1.5 us and 0.6 us. The profile comes from two runs of the bench at tt with the present circuits, one without and one with bypass in the settling run. The KLU, abstol and bypass comparisons ran that bench's settling deck for 510 ns, and the oscillator trial its polishing deck, all on the schematic.
