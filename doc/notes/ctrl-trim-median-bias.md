# Trim on the median offset

## What failed

The first trim set each bit of T[4:0] from the majority of EARLY over a 4096-cycle decision. The loop, through the pump, sets the mean REF-to-DIV offset to zero when the pump is balanced, but a majority of EARLY finds the median offset. Closed around the loop model with the RTL requantizer, that trim ended far from the balanced code:

| Word | Pump | Null | T found |
|---|---|---|---|
| 2.40 GHz (FRAC 0) | matched | 16 | 31 |
| 2.45 GHz (FRAC 32768) | matched | 16 | 0 |
| 2.41 GHz (FRAC 6554) | matched | 16 | 14 |
| 2.41 GHz (FRAC 6554) | up current short by 3 % of the overlap charge | 19.5 | 20 |

R4's conditions (T frozen, no line near 195 kHz) held in every row, so the control bench passed.

## Cause

Each offset is T_vco times t[n] less the oscillator's own phase, where t[n] is the running sum of N - Nint - alpha. Two things stop EARLY from telling the sign of the mean offset.

The first is that t[n] of the second-order requantizer is neither symmetric nor zero-mean, so the median and mean of the offsets differ, by 75 ps at 2.40 GHz and 69 ps at 2.45 GHz at the null (loop model, `benches/control/trim_rules.py`), against 2.2 ps a code.

The second is that t[n] modulo one is fixed by the word: it is -n·alpha modulo one whatever the requantizer does. At 2.40 GHz every offset lies on whole VCO periods from the oscillator's phase, at 2.45 GHz on half periods, and at 2.41 GHz on tenths that fill in by only 0.025 of a period over a decision. EARLY then says nothing about a mean offset smaller than the distance from zero to the nearest of these points, up to 208 ps at 2.40 GHz. The oscillator's own phase wander (6.2 to 6.4 ps rms in the same runs) is far too small to fill the gaps. This also defeats two obvious fixes, as the comparison below shows: a reference count of t[n] alone, and a first-order sequence during the trim.

## Fix

The trim now decides each bit from the difference between the EARLY count and a reference count that the DIV side makes from the requantizer's own t[n], while the word is swept slightly so that the offsets move over every point of a VCO period.

### Word sweep

While the trim runs, the word at the requantizer's input is raised by 64 LSB (97.7 kHz at the output) for the first half of each 4096-sample window and lowered by 64 LSB for the second. In at least one counted half of every window the offsets then slide by 1.5 to 1.7 VCO periods against any fraction of the word, so every stretch of a period is visited at every word. The loop sees a 195 kHz frequency step every 20 µs. The phase error moves by about 10 ps for some 2 µs after each step, which the settling parts of the window leave out, and its mean over the counted cycles moves by less than 0.1 ps (`benches/control/trim_rules.py`, loop model, 9.5 to 11.6 ps and at most 0.07 ps at 2.40, 2.41 and 2.45 GHz).

The offset starts only on a window boundary of the requantizer's period count and stops only on a 1024-sample block. Because 64 times 1024 is 2^16, every stage still sees an even input sum over each period and returns exactly, so the period sums of the requantizer stay exact through the trim. Within 64 LSB of either end of the word range (below 2.3001 GHz or above 2.4999 GHz, outside the output range) the trim runs without the sweep.

### Reference count

The DIV side (trim_reference) keeps t exactly, in units of 2^-16, as the running sum of N less the word of its sample, and re-bases it at each window on the mean of the window before. In the counted part of each window it counts the samples whose t lies above that mean, and this count crosses to REFCK as a Gray code. The REFCK side (trim) counts EARLY over the same cycles and raises the code when the EARLY count exceeds the reference count. The difference is zero when the mean offset is zero, whatever the distribution of t, and it falls by about 10 counts a code.

| Part of a window (samples) | Use |
|---|---|
| 0 to 511 | loop settles after the code change and the step up |
| 512 to 2047 | counted |
| 2048 to 2303 | loop settles after the step down |
| 2304 to 4063 | counted |
| 4064 to 4095 | margin for the crossings, then the decision |

The first window after the request only sets the mean. A word written during the last period can leave a stage unable to return at the next period boundary, which steps t there, so a window that opens a period is never decided. On the last bit the trim keeps whichever of the two codes left the smaller difference.

The sweep, the Gray count and the window flags are the only new crossings. EARLY is still sampled on the falling REFCK edge (R8), and T is still frozen after the search until lock is lost or a word or TRIM is written (R4).

### Time

The trim waits up to one window for the next window boundary, spends one window on the mean, five on decisions and up to one 1024-sample block on stopping the sweep. In the control bench it takes 269 µs from lock to trim_done, against 205 µs before. It takes at most 0.30 ms, or 0.34 ms when a period opens during the decisions. Lock from reset release does not include the trim, so the lock budget is unchanged.

## Runs

Candidate rules, from `benches/control/trim_rules.py` (loop model at nominal parameters, bit-exact requantizer reference, matched pump, null at T = 16). Each entry is the decision statistic of the first decided window at a fixed code, positive to raise the code. The next three windows give the same picture:

| Rule | 2.40 GHz, T = 12 / 16 / 20 | 2.45 GHz, T = 12 / 16 / 20 | Verdict |
|---|---|---|---|
| majority of EARLY | -732 / -732 / -732 | -154 / -154 / -154 | no answer, lands at an end |
| EARLY against t above its mean | 0 / 0 / 0 | 0 / 0 / 0 | no answer |
| majority with a first-order sequence | +1648 / -333 / -1648 | 0 / 0 / 0 | works only on whole words |
| majority with the sweep | +119 / +91 / +37 | +62 / +30 / -12 | answers, 3 to 9 codes high |
| EARLY against t above its mean, with the sweep | +36 / +8 / -46 | +31 / -1 / -43 | answers, zero near 16 |

Control bench (`benches/control_bench.py`, RTL in Icarus around the loop model at nominal parameters). The null is the code at which the mean offset is zero, found on the model alone driven by the requantizer's reference. The R8 runs each use a different REFCK delay:

| Case | Word | Pump | REFCK delay | Null | T found |
|---|---|---|---|---|---|
| r4_trim_240 | 2.40 GHz | matched | 0 | 16.00 | 15 |
| r4_trim_241 | 2.41 GHz | matched | 0 | 16.00 | 15 |
| r4_trim_245 | 2.45 GHz | matched | 0 | 16.00 | 15 |
| r8_trim_short | 2.40 GHz | up short by 3 % | 0.2 ns | 19.78 | 20 |
| r8_trim_short | 2.41 GHz | up short by 3 % | 0.4 ns | 19.51 | 18 |
| r8_trim_short | 2.45 GHz | up short by 3 % | 0.6 ns | 19.60 | 20 |
| r8_trim_long | 2.40 GHz | up long by 3 % | 0.6 ns | 12.22 | 13 |
| r8_trim_long | 2.41 GHz | up long by 3 % | 0.2 ns | 12.49 | 12 |
| r8_trim_long | 2.45 GHz | up long by 3 % | 0.4 ns | 12.43 | 13 |

Every case passes, with T within 1.5 codes of the null. In the R4 cases T stays constant for 0.2 ms after trim_done and no line stands out near 195 kHz. The control bench's longer R4 run (2 ms after lock, `--full`) was not run.

The DIV side's arithmetic, its window flags and the exact period sums under the sweep are checked by `tests/test_control_trim.py`, which also maps every flop of the logic to a sky130_fd_sc_hd cell with an asynchronous reset. None of these runs use transistors, and the static phase error row is measured by the pump bench, not here.
