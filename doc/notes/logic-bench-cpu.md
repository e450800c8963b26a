# Logic bench CPU time

## What failed

The logic bench took 398 CPU s in CI, and the requantizer parity fault reruns it (355 s), against a share of 200 s. Every logic row comes from this one run, so each figure must stay as it was.

## Cause

The bench has three parts. The CPU seconds below come from standalone runs on the shared machine, before and after the changes, with numba's cache of model/loop.py cleared first. The first two rows come from a script that calls the bench's own steps (at commit 85c4af0 for the after column, with the same code for these parts), the others from `benches/pll_bench.py logic`.

| Part | Before | After |
|---|---|---|
| Verilator build, 26 word traces of 147475 edges, 9 change traces of 327699 edges, Icarus reset trace, d_cosim wrapper | 30.2 | 32.3, of which 17 s are the reference runs that it now shares |
| Reference runs of 2^21 samples for 35 words and cases, period sums, 130 spectra | 86.4 | 51.8 |
| Control bench, sum of the 17 cases | 328.8 | 287.4 |
| Whole bench (cpu_s) | 466.6 | 394.1 |

The control bench simulates 532757 reference cycles (508757 after the changes), and each costs about 0.55 ms. A plain Icarus testbench of rtl/pll_logic.sv with free-running clocks takes 13.6 CPU s for 50000 cycles, so the RTL alone costs 0.27 ms a cycle whatever the harness does. Timers around the harness's own Python in r4_trim_240 read 0.12 ms a cycle, half of it in the loop model's step, which leaves about 0.16 ms for cocotb's scheduler and VPI. Each of the ten trim runs (R4, R8 and the tri-state case) needs about 28500 cycles for lock and trim alone, because the RTL's binary search takes five decisions of 4096 cycles after lock, and R5's 62 landings take 110000 cycles, each with its own band search.

In the reference part, the numba requantizer of model/requant.py takes 0.5 s for each run of 2^21 samples (17 s for 35 runs), and each of the 130 Welch spectra takes about 0.24 s. spectra.largest_line then built a Line for each of its 17000 local maxima, 0.155 s a spectrum.

## Fix

| Change | Effect |
|---|---|
| The Verilator trace runs use a C++ driver (tests/requant2_trace.cpp) that applies the trace bench's stimulus cycle by cycle, without Verilator's timing | 0.12 s instead of 0.42 s for a word of 147475 edges, and no timing library to build |
| One reference run of 2^21 samples for each word and change case, shared by the RTL traces (as its prefix) and the sums and spectra | 35 runs of the requantizer fewer |
| The largest line is taken as the first maximum of the excess from spectra.spectrum, which is the highest local maximum that spectra.largest_line returns | about 20 s |
| Trace files are read by dictionary lookups instead of a loop of checks | 0.085 s instead of 0.12 s a word |
| cocotb writes straight through VPI (`COCOTB_TRUST_INERTIAL_WRITES`) | one scheduler trip a cycle fewer, r4_trim_240 from 29.6 to 26.8 s with identical results |
| BLAS on one thread in the cocotb run | its idle threads spun about 1 % of the run |
| R4 watches 12000 cycles after trim_done instead of 20000 | 24000 cycles fewer |

The shorter R4 case still decides its row the same way. The RTL freezes T at trim_done and drops the modulator's word offset within one block of 1024 samples, so the state that the case judges is reached early. A trim that started again at trim_done would make its first decision about 10000 cycles later (10008 cycles from the trim's start in these runs), so it still shows in the 12000 cycles, and the line search from 150 to 250 kHz gets 8.3 kHz bins where it needs 12.5 kHz. T stays at 16, 15 and 15 and no line stands out, as before.

Every printed figure is the same before and after, and so is every case's detail except R4's after_lock_us (469.34 to 389.34 µs, 468.39 to 388.39 µs at 2.45 GHz). The model bench's call of the lock case gives lock_us = 14.7886 µs both ways. The requantizer parity fault, applied to a copy, gives sr_mismatches = 4.12211e+06 (with 87 sum errors and 7 failed control cases), while the worktree gives 0.

## Attempts not kept

| Attempt | Result |
|---|---|
| Control harness in Verilator under cocotb (`--timing`) | The build took 47.6 CPU s. r3_band_off ran 3114 cycles in 0.72 s instead of 2.1 s, but r3_frac_rewrite never locked and ended at 2.61 GHz. The records of r3_band_off show why: after HOLD fell, P read 3 and the harness's registered P read 0, so the model ran at moduli 19 and 16. Verilator is also two-state, so the harness's check for unknown outputs would pass by construction. |
| Verilator trace bench at -O0 | Build 17.2 s instead of 19.4 s, but 2.6 s a word instead of 0.42 s. |
| C++ driver with Verilator's runtime at -O0 and the model at -O1 | Build 18.3 s instead of 19.9 s, 0.20 s a word instead of 0.12 s, a loss over 35 runs. |
| Trace reading with np.unique over object arrays | 0.24 s a word, slower than the loop it replaced. |
| Calling the compiled kernel of model/loop.py without numba's dispatcher | 6.8 µs instead of 8.5 µs a step in isolation, under 1 % of a cycle. |
| Handles looked up once and the model's seven outputs read in one call | No change that the machine's load let through (r4_trim_240 26.8 and 26.4 s). Kept, as it costs nothing. |

## What is left

The bench still takes nearly twice its share. With Icarus, the RTL alone costs 137 s over the 508757 cycles that the cases need, cocotb and the harness add about 140 s, and the requantizer and the spectra of the reference part about 50 s. Of these, only the harness's own Python (about 60 s) lies in the bench's files, and the rest is the simulator, cocotb and model files that other benches share. The next savings would come from a faster requantizer kernel in model/requant.py (17 s here), or a two-state simulator for the closed-loop cases, which would need its own check for unknown outputs.

## Runs

`benches/pll_bench.py logic` standalone at commit 104bd05 (394.1 CPU s) and at d7b4057 before the changes (466.6 CPU s), close in time on a machine loaded by five to seven other runs, each with a cold numba cache. The case results come from the cocotb logs of both runs. The fault run is the same command in a copy with tests/faults/requantizer_parity.patch applied. Every figure comes from RTL simulation and the model.
