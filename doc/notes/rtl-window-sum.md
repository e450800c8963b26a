# SR2 period sums were exact in half the periods

## What failed

The requantizer's output must sum to exactly 2^16·α over each 2^16-cycle period. The first requantizer did not. Over a period the sum of N − Nint came to FRAC plus a small integer, and that integer was zero in about half of the periods (65 of 132 at Nint 24, FRAC 6554, with the rest spread over −2 to +2). The unit test of that version checked a single period, which happened to be exact.

## Cause

Summing the stage rule y = (x + s)/2 over a run of samples telescopes, because s_d is the first difference of the stage's running sum t_d. Over the samples a to b of one word W,

Σ N = (b − a + 1)·W/2^16 + Σ_d (t_d[b] − t_d[a − 1]) / 2^(16−d)

where each stage's terms are taken at the cycles in which it handles samples b and a − 1. A period sum is therefore exact when every stage's t_d at the end of the period equals its value at the end of the previous one. The first requantizer let t_d wander, so the sum missed by the weighted drop of the t_d.

The input sum of a stage over one period has the parity that its t_d must change by. For a constant word every stage's input sum over a period is even, so returning t_d is always allowed. A word that changes after an odd count of cycles leaves stage 0 an odd sum (FRAC 6554 to 6555 at sample 12345 of a period is one such case), and no legal t_d returns.

## Fix

Each stage keeps a reference value of t_d, which reset sets to 0. On the last sample of every period the stage takes t_d equal to its reference instead of its usual choice, and keeps its running sum v_d. A counter at stage 0 marks the last sample of each period, and the mark travels with the sample, so each stage's boundary falls one cycle after the previous stage's. Periods are aligned to the first sample after reset. When parity forbids the return, the stage takes the nearer value of the allowed parity (1 from 2, −1 from −2, and from −1, 0 or 1 the value one up or one down as its sign bit from the LFSR says) and makes that its new reference. Later periods are then exact again. The period in which a new word arrives is not exact and is left out of the sum check and counted apart.

Reset now loads constants only (see the note on the requantizer reset), and every stage stays at t_d = 0 until its first sample arrives, so the first period is exact as well.

## Run

The logic bench (`python3 benches/pll_bench.py logic`, run standalone and through `signoff sim signoff/pll.toml logic`) gives, from the fast reference of model/requant.py and from the RTL's own Verilator traces:

| Figure | Value |
|---|---|
| Periods checked, one word each (26 words and nine word-change cases at 2^21 samples on the reference, and the same cases over 2 to 5 periods on the RTL) | 1197 |
| Periods whose sum differs from the target | 0 |
| Periods with two words, left out | 20 |
| Largest line of t[n] over its floor, 26 words | 3.49 dB |
| Largest line of t²[n] over its floor, 26 words | 3.46 dB |

These are model and RTL figures. A variant that also cleared v_d at each boundary, run on the fast reference for the 2.41 GHz word over 2^23 samples at 95 Hz resolution, showed no comb at multiples of 1.526 kHz either (largest comb bin 2.0 dB over the floor for t, 2.1 dB for t²). The design keeps v_d all the same.
