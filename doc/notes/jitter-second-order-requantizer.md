# Jitter with the second-order requantizer

## What failed

The specification's jitter row asks for at most 1.5 ps rms from 10 kHz to 50 MHz at tt. The model bench's budget at tt reads 7.01 ps with the PFD in its linear mode, and no loop inside the bandwidth and margin rows comes near 1.5 ps. The row stays unmet and pending with its best figure.

## Budget

The model bench (`benches/pll_bench.py model`) builds the budget at tt for 2.41 GHz (Nint 24, FRAC 6554), with the present filter and the corner's post-trim linear-mode pump curve. Every figure is an estimate, because ngspice's devices are silent in transient and it has no periodic noise analysis.

| Source | How it is found | Linear mode (ps) | Tri-state mode (ps) |
|---|---|---|---|
| quantization | the loop model driven by the requantizer for 2^17 cycles, with the pump's measured curve; the oscillator's timing error integrated over the band | 6.93 | 6.86 |
| oscillator | sensitivity from 8 kicks of 5 fC round the cycle in one transient, beside an unkicked copy; .noise of the tank's short-circuit current at 8 bias points of the cycle, plus the coil's loss; suppressed by 1/(1+G) | 0.075 | 0.075 |
| pump | .noise of the pump's output current in each state that conducts, weighted by the time it conducts: with LIN high each switch alone for about D/2 plus the overlap, with LIN low both together for the overlap plus the mean offset | 1.01 | 0.43 |
| filter | thermal noise of R1 and R3 at VTUNE | 0.11 | 0.11 |
| reference | .noise of the PFD's reference buffers at their switching point, over the slope of a 200 ps edge | 0.001 | 0.001 |
| total | root sum of squares | 7.01 | 6.87 |

The linear mode doubles the pump's share, because each switch conducts for about 1.9 ns a cycle instead of the 262 ps overlap, though at half the current. The quantization figure is higher than the 5.81 ps of the first-cut filter because the present filter (R1 5.6 kΩ, C1 176 pF) filters less above the crossover.

## Cause

SR2 makes the means of t[n] and t²[n] constant, which needs |t[n]| up to 2. Its running sum t[n] has an rms of 0.58 and moves each DIV edge by T_vco·t[n], and the loop passes that to the oscillator through G/(1+G) up to its bandwidth. With the crossover held near 1 MHz, this quantization noise alone exceeds the row more than four times over.

## Three attempts

Each attempt ran in the model bench at tt, with the blocks' schematic figures at tt: the filter by AC, the oscillator's bands through the filter, the pump's post-trim curve without mismatch, and the noise sources above. The searched loops come from a differential-evolution search (fixed seed) over the pump current and the five filter values that minimises the quantization jitter of the linear loop. Each combination of RC product (×0.73, ×1, ×1.33) and loop gain (×0.8, ×1, ×1.2) must keep at least 55° of margin. The search's bounds were 1 to 200 kΩ, 10 pF to 2 nF for C1, 0.5 to 100 pF for C2 and C3 no smaller than the oscillator's input. Each loop found was then run through the model and the whole budget.

| Attempt | Loop | Crossover over RC and gain | Quantization (ps) | Total (ps) |
|---|---|---|---|---|
| 1. nominal loop | present filter, Icp 313 µA (the halved up and down currents together) at S = 4, linear mode | 0.978 MHz nominal, 66.4° | 6.93 | 7.01 |
| 2. optimised inside the bandwidth and margin rows | Icp 213 µA, R1 8.52 kΩ, C1 1.83 nF, C2 0.58 pF, R3 1.34 kΩ, C3 7.56 pF | 0.750 to 1.157 MHz | 5.19 | 5.38 |
| 3. the best the SR2 rule allows | Icp 75 µA (below the pump's range), R1 19.3 kΩ, C1 1.58 nF, C2 0.53 pF, R3 1.15 kΩ, C3 4.44 pF, with the bandwidth row held only at the nominal RC product and gain | 0.595 to 0.918 MHz (0.751 nominal) | 3.68 | 5.21 |

Before the linear mode, with the first-cut filter and the tri-state PFD, the same three attempts read 5.87, 5.30 and 3.84 ps.

Attempt 2 keeps the pump within 200 to 400 µA and every combination inside 0.75 to 1.25 MHz. Its C1 sits near the search's bound of 2 nF, and more capacitance moves the figure by little, because the lower edge of the bandwidth row sets the crossover. Attempt 3 is the most lenient reading of the rows. It lets the loop sit at 0.75 MHz at the nominal corner and fall below the row at the others. Its quantization part, 3.68 ps, matches the design review's 3.8 ps for its normalised loop, but at 75 µA the pump's own noise grows to 3.68 ps as well, so the best total is 5.21 ps, three and a half times the row.

## Fix

None with SR2. The linear mode keeps the pump's curve straight, which the spur row needs, but it does not touch the quantization noise and it doubles the pump's own share. A third-order requantizer and a smaller quantization step at the PFD (half-period divider edges or a digital-to-time converter) are the routes that remain, and each goes beyond the present specification.

## Runs

The budget of attempt 1 comes from `benches/pll_bench.py model --corner tt` at commit c4fd685 (in a copy with the change to the control bench's lock case, which touches no jitter figure). Attempts 2 and 3 come from `benches/bench_model.py --corner tt --samples --attempts` at commit 3d2c283, whose nominal loop read the same budget to within 0.01 ps. The tri-state figures before the linear mode come from `signoff sim signoff/pll.toml model --corner tt` with the make-before-break pump and the first-cut filter. All are model estimates on the schematics.
