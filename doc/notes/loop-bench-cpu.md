# Loop bench CPU time

## What failed

The loop bench took 1382, 1317 and 1690 CPU s at tt, ss and ff in the last CI run, against a target of about 700 s a corner under CI's load. At tt the settling run took 726 s of it, the transistor probe 150 s and the ten transistor cycles 297 s.

## Cause

Two parts of the transistor runs did work that their figures do not need. The probe before the ten cycles spent about 135 s in its operating point, because dynamic and true gmin stepping both fail on the whole transistor loop before source stepping finds it. The probe and the ten cycles also ran on the Sparse 1.3 solver, whose factor and solve steps took a fifth of the ten cycles' CPU.

The settling run is where most of the time goes, and it cannot be cut without moving the figures (see below).

## Fix

The probe now starts from a `.nodeset` pieced together from runs that the bench makes anyway, plus one small run of its own:

| Nodes | Taken from |
|---|---|
| Oscillator, coil, bias, output buffer (`xvco`, `xcoil`, `xbias`, `xbuf`, bias outputs, OUTP, OUTN) | the oscillator's polishing run |
| PFD and pump (`xpfd`, `xcp`, UP, DN, EARLY, PWIN, REFCK) | the pump curve in the cycles' PFD mode (LIN high) |
| Divider (`xmmd`, DIV) | an operating point of the divider alone, with the tank held at its preset (benches/decks/mmd_op.sp) |

With it, the probe converges by plain Newton steps. The run after the probe still starts from the probe's own solution. The probe and the ten cycles run on KLU, and the settling run stays on Sparse 1.3. The transistor runs also preset the PFD's linear-mode flops cleared, since a `.nodeset` moved them into the other state at ss (see the note on those flops).

Note that the divider must come from its own run. Without its TSPC nodes in the `.nodeset`, dynamic gmin stepping converged in 130 s to a different divider state (DIV high instead of low). The divider run alone reproduces the whole probe's divider state within 46 uV, and the whole `.nodeset` reproduces the probe's operating point within 30 uV.

| Run at tt, same load | Before | After |
|---|---|---|
| transistor probe (CPU s / time points / iterations) | 215.4 / 752 / 2,766 | 27.4 / 752 / 2,766 |
| divider operating point (CPU s) | | 7.8 |
| ten cycles (CPU s / time points / iterations) | 450.2 / 13,793 / 52,104 | 313.5 / 13,793 / 52,105 |

The figures of the ten cycles agree to four digits or better: correction -31.4698 ps against -31.4694 ps, the model's -66.3282 ps in both, VTUNE ripple 66.504 mVpp, power 21.7267 mW, miscounts 0. On a 10 ns piece of the ten cycles, KLU and Sparse put the tank's zero crossings within 0.5 fs of each other. At ss the ten cycles give the CI run's figures to four digits as well. At ff their correction moves from -47.4 to -23.7 ps, because the CI run started them with the linear-mode flops set.

## Attempts not kept

| Attempt at tt | CPU | Effect on the figures | Kept |
|---|---|---|---|
| KLU in the settling run, first trial (nodes driven only by sources left out of its `.nodeset`, since KLU cannot place one there) | settling run 1038 to 859 s, time points 68,599 to 68,603, iterations 284,108 to 284,219 | model_err_pct 2.53 to 2.28 %, settle time 3.470 to 3.490 us, correction -31.5 to -19.8 ps, lock shift with LIN high -1787 to -1808 ps | no |
| KLU in the settling run, against a run at reltol 1e-5 (see below) | settling run 965 to 813 s, time points 68,599 to 68,525, iterations 284,108 to 283,650 | corrected offsets further from the reference, ten cycles' correction 2.4 ps further | no |
| Settling run cut short (the CI run at tt read up to 250, 280, 300, 320, 340, 360 or 380 cycles) | up to 37 % of the run | settle time 2.05, 2.15, 2.55, 2.98, 3.22, 3.50 and 2.59 us against 3.47 us at 400 cycles | no |
| Device bypass in the pump curve with LIN high, from a `.nodeset` of its own solution | 63.5 to 46.6 s | charge per cycle moved by up to 8.4 fC | no |
| KLU in the pump curve with LIN high | 63.5 to 56.5 s | charge per cycle moved by up to 9.9 fC, time points 3,101 to 3,082 | no |
| KLU in the oscillator's polishing run (739 equations) | factor time 4.4 to 3.7 s of 24 to 27 s | not compared | no |
| Probe `.nodeset` from the settling probe (LIN low) and the polishing run | 243 s, gmin and then source stepping again | | no |
| Oscillator's settling run with coarse steps of 40 ps instead of 25 ps while its bias settles | 69 to 80 s, time points 25,065 to 27,834, rejected 11 to 4,487, iterations 101,088 to 113,177 | gain 86.343 to 86.331 MHz/V, VTUNE load 86.10 to 87.22 nA | no, slower |

The settling run's time cannot be cut without moving the figures. In the CI run at tt the 20-cycle running mean of the corrected offset still swings by up to 12.7 ps about its final mean at 3.4 us, against a band of 10 ps, so the settle time jumps with any change of the trajectory larger than about 2.5 ps or of the run's length. The pump curves at the bench's settings lie up to 4 to 18 fC a cycle from a run at reltol 1e-5 (see below), which is up to 60 ps of offset at the pump's gain. The lock shift between the PFD modes comes from those curves. A change to the settling run, the oscillator runs or the pump curves is therefore judged against a run at tighter tolerance.

## Settling run against a run at reltol 1e-5

The reference is the CI run's settling deck at tt with reltol 1e-5 and without device bypass, on the sparse solver, all else unchanged. It took 4697 s of the simulator's own time on one core, with 333,202 time points (89,373 rejected) and 1,160,871 iterations. The bench's present run (Sparse 1.3) and the same run on KLU were made from the same presets, which reproduce the CI run's deck exactly, at a load average of 3 to 4. The ten cycles and the pump curve with LIN high then ran at the bench's own settings from each run's end state.

| Settling run at tt | reltol 1e-5 | Sparse (kept) | KLU |
|---|---|---|---|
| CPU s / time points / iterations | 4697 / 333,202 / 1,160,871 | 965.2 / 68,599 / 284,108 | 812.9 / 68,525 / 283,650 |
| settle time (us) | 3.4801 | 3.4697 | 3.4905 |
| model_err_pct | 2.584 | 2.528 | 2.551 |
| residual over the last 20 cycles (ps) | 4.98 | 5.31 | 5.53 |
| mean corrected offset of the last 50 cycles (ps) | -19.90 | -14.47 | -14.68 |
| corrected offset off the reference, largest / mean (ps) | | 7.00 / 4.14 | 8.06 / 4.91 |
| cycles nearer the reference than the other solver | | 71 % | 29 % |
| end state VTUNE, CP, C1 top (V) | 0.892729, 0.896967, 0.902605 | 0.892532, 0.896826, 0.902594 | 0.892639, 0.896813, 0.902654 |
| lock shift with LIN high (ps) | -1788.7 | -1786.9 | -1793.0 |
| ten cycles' correction (ps) | -31.61 | -31.47 | -29.20 |
| the model's correction (ps) | -63.83 | -66.33 | -66.91 |
| power (mW) | 21.7266 | 21.7267 | 21.7266 |

Every run locks, with no miscount in the ten cycles. The two solvers part by at most 3.4 ps (1.5 ps rms) along the trajectory, and both lie about 4 to 5 ps above the reference over most of it, the error of the bench's own settings (reltol 1e-3 with bypass). KLU is nearer the reference in model_err_pct and in its end state, but further along the corrected offsets in the first 200 cycles and in the ten cycles' correction, so the settling run keeps Sparse. A KLU run of the whole bench at ss took 807.7 s in its settling run (67,300 time points, against 979.6 s and 67,174 in the CI run). Against that CI run it locked as well and moved model_err_pct from 3.467 to 3.086 %, the settle time from 3.450 to 3.470 us, the ten cycles' correction from -40.81 to -41.40 ps and power from 20.4263 to 20.4259 mW. No KLU run was made at ff.

## Pump curves against a run at reltol 1e-5

The two pump curves were rerun at tt from the presets above with one setting changed, and compared point by point with the same deck at reltol 1e-5.

| Pump curve at tt | CPU s / time points | Charge off the reference, largest / rms (fC) | Lock offset (ps) |
|---|---|---|---|
| LIN low, reltol 1e-5 | 152.7 / 13,265 | | 20.02 |
| LIN low, present | 38.6 / 2,575 | 4.38 / 2.53 | 10.70 |
| LIN low, KLU | 25.8 / 2,575 | 4.38 / 2.53 | 10.70 |
| LIN low, one warm-up cycle | 29.4 / 2,422 | 4.38 / 2.53 | 10.69 |
| LIN high, reltol 1e-5 | 235.1 / 20,078 | | -1802.41 |
| LIN high, present | 55.9 / 3,101 | 15.97 / 8.08 | -1776.22 |
| LIN high, KLU | 35.8 / 3,082 | 12.06 / 6.59 | -1799.85 |
| LIN high, one warm-up cycle | 35.9 / 2,865 | 13.14 / 7.38 | -1775.22 |
| LIN high, KLU and one warm-up cycle | 39.5 / 2,882 | 13.14 / 7.34 | -1778.66 |

With LIN low, KLU and a single warm-up cycle leave every point within 0.01 fC at tt, and with LIN high KLU lies nearest the reference there. The same trials at ss and ff, with CP at the CI run's levels, decide against both cuts:

| Charge off the reference at reltol 1e-5, largest / rms (fC) | ss, LIN low | ss, LIN high | ff, LIN low | ff, LIN high |
|---|---|---|---|---|
| present | 11.53 / 4.14 | 17.54 / 10.51 | 6.80 / 4.01 | 5.69 / 2.86 |
| KLU | 4.79 / 2.69 | 17.54 / 10.51 | 6.80 / 4.01 | 38.07 / 10.91 |
| KLU and one warm-up cycle | 6.26 / 3.23 | 17.70 / 10.93 | 6.80 / 4.05 | 38.19 / 10.96 |

At ff with LIN high, KLU moved the last point of the curve (-0.29 ns) from 386.93 to 350.59 fC, against 388.66 fC in the reference. One warm-up cycle moved the first point at ff with LIN low from -560.94 to -564.19 fC, because the warm-up had not yet settled. Neither cut was kept. The lock shift between the modes came out as follows, reference first, then the present curves and KLU: -1822.4, -1786.9 and -1810.6 ps at tt, -2540.0, -2583.6 and -2591.3 ps at ss, -1287.0, -1291.1 and -1290.2 ps at ff. The present curves are thus 4 to 44 ps off in the lock shift, which is the numerical noise that any change of these curves has to be held against.

## Where the bench stands

The target is not met. In the CI run at b52047b the bench took 1664, 1617 and 2107 CPU s at tt, ss and ff, of which the settling run took 1006, 980 and 1342 s (68,599 time points at tt). The comparisons against reltol 1e-5 above left every setting of the bench as it was, so these figures stand. The settling run at reltol 1e-3 already lies 4 to 7 ps from the reference along its trajectory, and every cheaper setting tried so far (bypass, KLU, reltol 2e-3) moves it by 3 ps or more, so a cut there needs a reference of its own at each corner.

These are the standalone runs of the whole bench from the round before, whose CPU depends on the machine's load at the time:

| Run | Whole bench (CPU s) | Presets | Settling run | Probe, pump curve with LIN high, ten cycles |
|---|---|---|---|---|
| tt, before (load 4 to 8) | 1989 | 208 | 1052 | 728 |
| tt, after (load 2 to 4) | 1366 | 197 | 814 | 353 |
| ss, after, without the flop preset (load 4 to 6) | 1592 | 204 | 995 | 391 |
| ff, after (load 2 to 4) | 1816 | 203 | 1154 | 457 |
| CI run, before: tt, ss, ff | 1382, 1317, 1690 | 164, 159, 218 | 737, 723, 934 | 480, 434, 537 |

The figures of the settling run and the model comparison are those of the CI run at every corner, to the last printed digit. The ten cycles' figures at tt and, with the flop preset, at ss agree with the CI run's within 0.001 ps of correction, 0.001 mW of power, 0.001 mVpp of ripple and 0.0001 MHz of oscillator error, with no miscount. At ff the ten cycles' correction is -23.7 ps instead of -47.4 ps, for the reason given in the note on the linear-mode flops.

## Runs

`benches/pll_bench.py loop` standalone, schematic, on the shared machine (load average 2 to 8). The before and after columns at tt ran at the same time. The KLU trial of the settling run is a whole bench run at tt. The after figures of the ten cycles at tt, ss and ff also come from the bench's own code rerun after the settling run of an earlier run at that corner, whose settling run is unchanged. The probe, pump curve, polishing run and settling run trials ran the decks of the CI run at tt, or of the run before, with one setting changed.

The reference at reltol 1e-5 ran the CI run's settling deck at tt (commit b52047b, whose circuits and bench code are those of this comparison) on one core. The Sparse and KLU settling runs, and the ten cycles from the end state of all three, ran through the bench's own code from one set of presets at tt, whose settling deck matched the CI run's line for line. The pump curve trials ran the bench's pump curve deck at tt, ss and ff with CP at the CI run's levels and one setting changed. The KLU run at ss is a whole standalone bench run with KLU in the settling run.
