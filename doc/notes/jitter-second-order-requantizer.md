# Jitter with the second-order requantizer

## What failed

The specification's jitter row asks for at most 1.5 ps rms from 10 kHz to 50 MHz at tt. The model bench's budget at tt reads 5.87 ps, and no loop inside the bandwidth and margin rows comes near 1.5 ps. The row stays unmet and pending with its best figure.

## Budget

The model bench (`benches/pll_bench.py model`) builds the budget at tt for 2.41 GHz (Nint 24, FRAC 6554). Every figure is an estimate, because ngspice's devices are silent in transient and it has no periodic noise analysis.

| Source | How it is found | Nominal loop (ps) |
|---|---|---|
| quantization | the loop model driven by the requantizer for 2^17 cycles, with the pump's measured curve; the oscillator's timing error integrated over the band | 5.81 |
| oscillator | sensitivity from 24 kicks of 5 fC round the cycle in one transient, beside an unkicked copy; .noise of the tank's short-circuit current at 8 bias points of the cycle, plus the coil's loss; suppressed by 1/(1+G) | 0.09 |
| pump | .noise of the pump's output current with UP and DN on, weighted by the time they conduct (262 ps overlap plus the mean offset) | 0.80 |
| filter | thermal noise of R1 and R3 at VTUNE | 0.11 |
| reference | .noise of the PFD's reference buffers at their switching point, over the slope of a 200 ps edge | 0.003 |
| total | root sum of squares | 5.87 |

The oscillator reads −125 dBc/Hz at 1 MHz. The pump's share comes mostly from its flicker noise below 100 kHz.

## Cause

SR2 makes the means of t[n] and t²[n] constant, which needs |t[n]| up to 2. Its running sum t[n] has an rms of 0.58 and moves each DIV edge by T_vco·t[n], and the loop passes that to the oscillator through G/(1+G) up to its bandwidth. With the crossover held near 1 MHz, this quantization noise alone exceeds the row nearly four times over. The linear loop gives 5.77 ps for a straight pump at the same figures, so the measured curve adds little.

## Three attempts

Each attempt ran in the model bench at tt, with the blocks' schematic figures at tt: the filter by AC, the oscillator's bands through the filter, the pump's post-trim curve without mismatch, and the noise sources above. The searched loops come from a differential-evolution search (fixed seed) over the pump current and the five filter values that minimises the quantization jitter of the linear loop. Each combination of RC product (×0.73, ×1, ×1.33) and loop gain (×0.8, ×1, ×1.2) must keep at least 55° of margin. The search's bounds were 1 to 200 kΩ, 10 pF to 2 nF for C1, 0.5 to 100 pF for C2 and C3 no smaller than the oscillator's input. Each loop found was then run through the model and the whole budget.

| Attempt | Loop | Crossover over RC and gain | Quantization (ps) | Total (ps) |
|---|---|---|---|---|
| 1. nominal loop | first-cut filter, Icp 292 µA at S = 4 | 0.985 MHz nominal, 52.4° | 5.81 | 5.87 |
| 2. optimised inside the bandwidth and margin rows | Icp 213 µA, R1 8.50 kΩ, C1 2.0 nF, C2 7.01 pF, R3 1.12 kΩ, C3 2.01 pF | 0.750 to 1.156 MHz | 5.23 | 5.30 |
| 3. the best the SR2 rule allows | Icp 145 µA (below the pump's range), R1 9.95 kΩ, C1 1.65 nF, C2 0.52 pF, R3 1.90 kΩ, C3 7.99 pF, with the bandwidth row held only at the nominal RC product and gain | 0.594 to 0.917 MHz (0.750 nominal) | 3.71 | 3.84 |

Attempt 2 keeps the pump within 200 to 400 µA and every combination inside 0.75 to 1.25 MHz. Its C1 sits at the search's bound, and more capacitance moves the figure by little, because the lower edge of the bandwidth row sets the crossover. Attempt 3 is the most lenient reading of the rows. It lets the loop sit at 0.75 MHz at the nominal corner and fall below the row at the others, and it still leaves two and a half times the row. It matches the design review's 3.8 ps for its normalised loop. Note that the nominal loop's margin is 52.4° at tt and falls to 44.6° over the RC and gain spread, below the margin row.

## Fix

None with SR2. A third-order requantizer, a linearised pump response, and a smaller quantization step at the PFD (half-period divider edges or a digital-to-time converter) are the routes that remain, and each goes beyond the present specification.

## Runs

`signoff sim signoff/pll.toml model --corner tt` on the schematics of this branch (make-before-break pump, first-cut filter). The three attempts come from its jitter step with the pump curve without mismatch. The linear figure for a straight pump comes from `noise.quantization_shaped` with the same tt figures (no further simulation).
