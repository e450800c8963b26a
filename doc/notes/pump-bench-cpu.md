# Pump bench CPU time

## What failed

The pump bench takes far more CPU time than CI can give it. Under the load of a CI run its targets are 350 CPU s for the nominal run at each corner, 150 s for one mismatch sample, and 150 s for the trim search and post-trim curve as the model bench calls them. In the last CI run the nominal runs took 623, 586 and 800 CPU s at tt, ss and ff, each of the ten samples 304 to 361 s, and the model bench's call about 270 s. The dummy amplifier fault reran the whole pump bench at every corner on top of that.

## Where the time goes

Every lock cycle is a transistor-level run of the PFD, the pump, the loop filter, the bias block and the divider's DIV buffer. At reltol 1e-4 and a 50 ps largest step a cycle costs 7 to 12 CPU s, depending on the load of the machine. A seven-cycle run of the held lock deck at tt (with abstol raised to 1e-10, which changed neither its points nor its time) accepted 3671 time points and rejected 1254, with 3.6 Newton iterations a point. The PFD's edges set the number of points, and the pump's devices take about half of the load time. Every fresh transient spends 4 to 7 s on its operating point (1000 to 1600 iterations of dynamic gmin stepping), and every new ngspice session about 7 s on expanding the netlist.

The table is the nominal run at tt before the changes below (`signoff sim signoff/pll.toml pump --corner tt --samples 2`, commit d7b4057, schematic, load average 6 to 9).

| Step | Cycles | CPU s |
|---|---|---|
| trim search into the loop filter (with the session's start) | 18 | 214 |
| post-trim curve with CP held (2 warm-up cycles and 11 offsets) | 13 | 158 |
| CP held at the window's ends (1 warm-up cycle and 2 offsets each) | 6 | 86 |
| VTUNE ripple with the oscillator's input as load (own session) | 2 | 45 |
| PWIN, pulse widths and the LIN switch (own session, reltol 1e-3, 200 ps) | 39 | 151 |
| oscillator gain, four short runs | | 8 |
| pump alone with ideal UP and DN, amplifier and bias | 36 | 20 |
| whole bench | 114 | 692 |

A mismatch sample runs the search (17 to 21 cycles) and the curve (13 cycles). The model bench's call runs the search and a curve at five offsets (7 cycles).

## Changes kept

- The pump-alone runs (drive deck, dummy amplifier, bias block) moved to their own bench, `benches/pll_bench.py chargepump`, which takes 21 to 25 CPU s a corner. The dummy amplifier fault now reruns that bench, not the pump bench.
- A mismatch sample measures its post-trim curve at the model bench's five offsets over ±1 ns instead of eleven, and still prints its departure. This saves six cycles a sample. The second round below drops the sample's curve altogether.
- The logic run (PWIN, widths and the LIN switch) continues in the lock session from a fresh start, after the bench opens the hold and sets LIN low and reltol 1e-3 there, instead of loading the netlist in a session of its own. Every figure of the run reads exactly as before at tt and ss.

## Attempts not kept

Each attempt ran at tt on the schematic. The reference for the numerical ones is the same seven-cycle held run at reltol 1e-5 and a 20 ps step, whose cycles are compared as the null each one implies (offset less charge over 300 µA).

| Attempt | Effect on time | Effect on the figures | Why not kept |
|---|---|---|---|
| largest step 100 ps instead of 50 ps | 94.7 instead of 90.1 CPU s for the seven cycles, 3316 instead of 3670 points | implied nulls within 0.7 ps of the reference (1.1 ps at 50 ps) | slower, because more steps are rejected |
| `method=gear` | 126.5 s, 4960 points | within 1.3 ps of the reference | slower |
| `trtol=14` | 75.7 s, 2944 points | up to 2.7 ps from the reference | less accurate than the bench's own settings |
| `abstol=1e-10 vntol=1e-5` | 89.6 s, 3671 points | within 0.25 ps of the run at the bench's settings | no saving |
| a `.nodeset` of the lock deck's own operating point | the operating point in 70 instead of 992 iterations (0.7 instead of 4.2 s) | the dummy node started 25 mV above CP instead of 25 µV below it | a different starting state for the held curve; ngspice has no command to set a nodeset in a running session either |
| operating point by source stepping (`noopiter gminsteps=0`) | 529 instead of 992 iterations | EARLY started at the other logic level | a different starting state |
| the final code's null counted from its three settle cycles once two of them agree | three cycles in sample 2, none in sample 1, whose estimates kept moving for six cycles after the code change | spe_ps 1.785 instead of 1.601 ps in sample 2, and 5.892 instead of 5.619 ps in sample 1, where the null cycles then start from the last estimate | two settle cycles that agree within 0.3 ps do not show that the code has settled, and the three cycles that follow still moved the null by 0.18 ps |
| the logic run at ff with a 50 ps largest step instead of 200 ps (reltol 1e-3) | its first 15 cycles took 117 instead of 99 CPU s, run side by side | not compared, the run was stopped | slower |
| one warm-up cycle before the held curve instead of two | one cycle a curve | slope 312.98 against 312.89 µA and departure 1.115 against 1.018 ps, with single points up to 0.24 fC apart | the model bench's fractional spur follows single points of the curve at this level |

Earlier attempts, measured before these changes, are still valid. A trim search at reltol 1e-3 took 3.8 instead of 8.5 s a cycle but moved EARLY's threshold from -1855.37 to -1867.03 ps. A search at 1e-3 followed by the final null from a fresh run at 1e-4 read -1855.72 against -1857.33 ps, because the fresh run starts with CP at VMID. The held curve without warm-up cycles moved points by up to 0.64 fC. Ending each linear-mode PWIN sweep two cycles after PWIN is first set moved the PWIN thresholds by up to 26 ps. A null that ends once two estimates agree within 0.3 ps is kept.

Reading EARLY from the walk's cycles as well does not shorten the search. The threshold cycles already run at the far code while it settles from its code change (about 50 ns), so fewer of them would only add cycles to the far code's null.

## Results

All runs are of the schematic at commit 4412ae9 (after) and d7b4057 (before). The CPU seconds vary by up to half with the load of the machine, so the cycles are given too.

| Run | Cycles before, after | CPU s before | CPU s after |
|---|---|---|---|
| nominal tt | 78, 78 (plus 36 pump-alone cycles before) | 692 | 573 |
| nominal ss | 77, 77 (plus 36) | 635 | 578 |
| nominal ff | 79, 79 (plus 36) | 864 | 888 |
| tt sample 1 | 34, 28 | 406 | 348 |
| tt sample 2 | 31, 25 | 377 | 301 |
| model bench at tt (its call of the search and curve) | 25, 25 | 514 (305) | 493 (298) |
| chargepump bench at tt, ss, ff | | | 25, 21, 24 |

At tt, ss and ff every figure that the pump bench still prints reads exactly as before, and so does every figure of the model bench at tt. The charge pump bench prints the pump-alone figures at tt exactly as the pump bench printed them under the drive_ prefix. In samples 1 and 2 spe_ps (5.619 and 1.601 ps), trim (8 and 0) and centre_ns read as before, and the five-offset curves depart 1.542 and 1.320 ps from their lines against 1.329 and 1.211 ps for eleven offsets. At ff the logic run costs twice as much a cycle as at tt (305 to 338 s for its 39 cycles), so the nominal run there gained nothing that the load did not take back.

None of the three targets is met. What remains is the search (17 to 21 cycles), the held curve and its warm-up, the CP-level runs and the logic run's 39 cycles, and no setting found in these runs makes a cycle cheaper without moving the figures.

## Runs

Before: `signoff sim signoff/pll.toml pump --corner tt --samples 2` (nominal tt and sample 1), `benches/pll_bench.py pump --corner ss` and `--corner ff`, the bench under signoff's header for tt sample 2 (SIGNOFF_SEED 2) and `benches/pll_bench.py model --corner tt`, all at d7b4057. After: the same commands at 4412ae9, with both samples under signoff's headers. The numerical attempts ran the bench's held lock deck at tt, code 14, for seven cycles about the settled offset, with `rusage all`. The operating-point attempts ran the lock deck's `op` and the first 50 ps of its transient.

## Second round

CI at b52047b still spent 2013 CPU s on the nominal runs and 3043 s on the ten samples. This round drops the samples' curves and the end of the DIV-leading LIN-high PWIN sweep.

### Changes kept

- A mismatch sample stops once the final code's null has settled. It prints spe_ps, trim, settled_ns and centre_ns, and no longer its held curve (two warm-up cycles and five offsets). The only row that reads a sample is static_phase_error_mismatch, on spe_ps. The samples' post-trim curves are measured outside CI by the model bench's `--samples` run (make model-extras), which runs the pump bench's own trim search under each sample's mismatch header and then the held curve at eleven offsets.
- The DIV-leading LIN-high PWIN sweep, the last cycles of the logic run, places all its DIV edges at once and runs its cycles one at a time, outwards, until PWIN has read set on two in a row. The edges must be placed together, because a DIV edge that leads REF by more than about 4.2 ns falls before the previous cycle's stop. Every cycle before this sweep runs exactly as before, and so does its first cycle.

### Attempts not kept

| Attempt | Effect on time | Effect on the figures | Why not kept |
|---|---|---|---|
| LIN-low PWIN thresholds by bisection on their grid, a REF-leading and a DIV-leading cycle each step | 6 instead of 12 cycles | thresholds 1.605 and 1.631 ns against 1.583 and 1.643 ns, step_up_ns 3.8387 against 3.8465 ns | the UP width at the mode switch depends on the cycles before it |
| LIN-high PWIN thresholds by bisection | | after a far cycle PWIN reads set on the next cycles: at ss, after 5.0 ns REF-leading, the settled offset and then 4.5 ns read set, where the sweep reads 4.5 ns clear; at tt a DIV-leading cycle at 6 ns left PWIN set for four cycles, one of them at the settled offset | a bisection steps back inside after a set cycle, where the readings cannot be trusted |
| each LIN-high cycle's DIV edge placed in its own call | | the nominal run at tt stopped with 25 REF and 24 DIV edges | a DIV-leading edge beyond about 4.2 ns falls before the previous stop |
| both LIN-high sweeps stopped two cycles past the threshold | logic run 31 and 37 instead of 39 cycles at tt and ss | the LIN-high thresholds moved by -16 and +25 ps at tt and by -28 and -26 ps at ss, and at ff the DIV-leading sweep read set at its first point, so the run failed | the stops between cycles move the placement of later cycles by up to 87 ps at reltol 1e-3, and PWIN near the threshold reads with it |
| as above, with one cycle a grid step further in where the first point reads set | logic run 28 cycles at ff | pwin_div_linear_ns 1.817 against 2.296 at ff | further from a reference sweep (below) |
| the sweep's edges placed again before every resume | same cycles | the cycle asked at 3.5 ns still read 3.528 ns and set | the stop itself changes the steps |
| the model bench's trim search at reltol 1e-3 | 157 instead of 277 CPU s for the curve at ss | final code 17 against 16 at ss | see the note on the model bench's CPU time |

The reference for ff is a DIV-leading sweep from 1.5 to 2.5 ns in steps of 0.1 ns, at code 10 about -1.309 ns, from a fresh start with LIN high. At reltol 1e-4 every cycle landed within 2 ps of its offset and PWIN was set from 2.301 ns on and clear up to 2.202 ns, so the threshold lies near 2.25 ns. At the logic run's 1e-3 the same cycles landed up to 100 ps from their offsets and PWIN was set from 2.067 ns on. The first two rows and this reference come from standalone runs of the logic run's deck in one session, without the bench's measured DIV delay, so their thresholds are not those of CI.

### Results

The figures before are those of the CI run at b52047b. The runs after are `signoff sim signoff/pll.toml pump` on the schematic, the samples at commit 3eb2e8d (`--samples 2`) and the nominal runs at commit 3b70df2, side by side in pairs on a shared machine. The logic run's first 30 cycles, which did not change, took 18 % more CPU s at tt after than before, so the cycles are the better measure.

| Run | Cycles before | Cycles after | CPU s before | CPU s after |
|---|---|---|---|---|
| nominal tt, lock runs and logic run | 37 and 39 | 37 and 35 | 609 | 583 |
| nominal ss | 36 and 39 | 36 and 38 | 571 | 542 |
| nominal ff | 38 and 39 | 38 and 33 | 832 | 795 |
| tt sample 1 | 28 | 21 | 317 | 226 |
| tt sample 2 | 25 | 18 | 280 | 185 |

In samples 1 and 2 spe_ps (5.61894 and 1.60119 ps), trim (8 and 0), settled_ns and centre_ns read exactly as in CI. In the nominal runs every figure reads exactly as in CI except pwin_div_linear_ns, which moved by +1.6 ps at tt (3.22405 ns), +5.6 ps at ss (4.75925 ns) and -53.9 ps at ff (2.24223 ns), within the sweep's grid step of 0.5 ns and, at ff, nearer the reference sweep's 2.25 ns. For the ten samples of CI the cut is about 70 cycles, some 15 CPU minutes at the 93 s that samples 1 and 2 saved on average, and the DIV-leading sweep saves 4, 1 and 6 cycles at tt, ss and ff (9 against 5, 8 and 3), which took 31.9, 26.9 and 83.9 CPU s in CI and 20.2, 29.4 and 29.9 s after.

Still open are the trim search (17 to 21 cycles at the lock tolerance), the held curve, the CP-level runs and the logic run's first 30 cycles, which must read as they do.

### Runs

Before: the CI run at b52047b. After: `signoff sim signoff/pll.toml pump --corner tt --samples 2` at 3eb2e8d for the samples, and `--corner tt`, `ss` and `ff` with `--samples 0` at 3b70df2 for the nominal runs. The attempts ran the same command at 9c18259 (both sweeps stopped early) and db80fd2 (with the step inside the grid). The standalone runs drove the bench's lock deck, LockRun and logic_run from a short script outside the project, which started the logic run from a fresh session at the corner's final code.
