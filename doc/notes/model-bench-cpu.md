# Model bench CPU time

## What failed

The model bench took 15 to 22 CPU minutes a corner, against the 6 minutes that CI can give it. It measured eleven post-trim pump curves at every corner (the corner's own and ten mismatch samples), ran each of them through the loop model on the 16 words near 2.40 GHz to find the worst, and then ran the 48 other words with that curve.

## Cause

Each post-trim curve is the pump bench's whole trim search followed by the curve, in one ngspice session of PFD, pump, filter and bias at a relative tolerance of 1e-4. Each reference cycle of that session costs 5 to 9 CPU s, and the linear-mode search takes about 20 cycles before the curve, so one curve costs 200 to 350 CPU s and ten samples take about an hour. Ranking the samples cost another 107 s, because every sample ran 16 words of 2^17 cycles through the loop model at about 0.45 s a word.

## Fix

The CI bench measures one post-trim curve, the corner's own without mismatch, at five offsets over ±1 ns instead of the pump bench's eleven, and takes the spur table from it. The ten samples run outside CI with `--samples` at the pump bench's eleven offsets. The tri-state table over the samples (`--tristate`) and the two loops searched for jitter (`--attempts`) also stay outside CI. The oscillator's kicks start after 12 cycles instead of 20, when the tank's amplitude is within 1 % of its final value.

With several curves, the bench ranks them by a linear estimate before any model run. T_vco·t[n], less what the loop tracks (1/(1+G)), sweeps the PFD offset about its lock point. The curve's departure from its least-squares line over that sweep is a charge error, which reaches the output through G/(1+G) as pump noise does. Wherever the bend sets the spur, the estimate reads the same line as the model to within 0.3 dB, at a third of a model run's cost. The two leading samples then run through the model on the 16 words, and the worse of them runs every word.

CPU seconds by step in CI (`benches/pll_bench.py model`, schematics):

| Step | tt | ss | ff |
|---|---|---|---|
| filter by AC | 1 | 1 | 2 |
| oscillator bands, four runs | 62 | 60 | 53 |
| requantizer moduli, 64 words | 5 | 5 | 4 |
| post-trim linear-mode curve | 277 | 264 | 275 |
| spur table in the model | 31 | 28 | 31 |
| jitter (tt only) | 73 | 0 | 0 |
| lock with the control RTL | 4 | 4 | 4 |
| whole bench | 454 | 364 | 369 |

The bench still misses its 6 minutes. Its own steps take about 100 s a corner, and the pump bench's trim search and curve take the rest. The machine was shared with other runs, and the same step varied by up to 100 % between runs (the oscillator bands read 37 to 73 s over five runs at ss and ff). With the pump bench as it stood six commits earlier, the same bench took 378, 318 and 328 s at tt, ss and ff. A trim search at a looser tolerance, or a curve at a given trim code for a caller that needs no search, would bring the bench within its budget, and both belong to the pump bench.

A later round on the pump bench's own time left the model bench's call as it was: it still runs 18 search cycles and 7 curve cycles at tt, 298 CPU s of the bench's 493 s in a standalone run on the shared machine, with every figure as before. The note on the pump bench's CPU time lists what was tried.

## A looser trim search, not kept

The bench's call of the pump bench's trim search was run at a relative tolerance of 1e-3, the logic run's, with the final code's null and the held curve back at 1e-4. It could not be kept, because the search then ends on another code at ss.

ngspice ignores `option reltol` in a stopped transient when it resumes. A lock deck at 1e-3 took 254, 254 and 242 accepted time points in three cycles, then 240 and 241 after `option reltol=1e-4` and `resume`, where a run at 1e-4 takes about 480 a cycle. The lock tolerance can only come back with a fresh start, which puts CP back at VMID.

| Run | Trim code | EARLY threshold (ps) | Cycles to the final null | Pump curve step (CPU s) | frac_spur_dbc |
|---|---|---|---|---|---|
| tt, CI at b52047b (1e-4) | 14 | -1855.37 | 18 | 298 | -51.3042 |
| tt, search and final null at 1e-3, curve at 1e-4 | 14 | -1867.03 | 21 | 200 | -51.3045 |
| ss, CI at b52047b (1e-4) | 16 | -2588.89 | 17 | 277 | -50.8317 |
| ss, search at 1e-3, final null from a fresh start at 1e-4 | 17 | -2591.81 | 12 and 3 | 157 | -50.8125 |

At tt the five curve points moved by 24 ps along the offset, because the final null at 1e-3 read -1870.76 ps against -1857.33 ps, but every point lies within 0.18 fC of the 1e-4 curve interpolated to the same offset, and jitter_ps read 6.955 against 6.960 ps. At ss the last decision of the search flipped. Code 17's predicted null was -2591.30 ps against EARLY's -2591.81 ps at 1e-3, and -2590.68 ps against -2588.89 ps at 1e-4. The search at 1e-3 also needed three more cycles at tt to bracket EARLY's threshold. ff was not run once ss had failed.

The oscillator bands were not cut. Their four runs sit on the oscillator bench's 7 ps step, which is already T/50 at 2.86 GHz, so a step set from each band's frequency would save about a tenth of their 26 to 38 CPU s. A shorter window reads every band 0.3 to 1.4 MHz higher (see the note on the CPU time of the oscillator, gain and divider benches).

The ten samples of `--samples` (make model-extras) still run the pump bench's own trim search under each sample's mismatch header and then its held curve at eleven offsets, so each curve follows its own search. The pump bench's mismatch samples in CI now stop after the final code's null, and no row reads their curve figures. With the pump bench as it now stands (commit cfe6028), `signoff sim signoff/pll.toml model --corner tt` printed every figure exactly as CI did at b52047b, in 489 against 478 CPU s.

## Runs

`benches/pll_bench.py model` at tt, ss and ff at commit c4fd685. The tt run was made in a copy of the worktree that carried the change to the control bench's lock case described in the note on the lock time with the measured curve at tt. The earlier times come from the same bench at commit 3d2c283, in a copy that also widened the pump bench's pairing window to 4.5 ns as the pump bench now does, and from `signoff sim signoff/pll.toml model` before the linear mode. The looser search ran as `signoff sim signoff/pll.toml model`, at ss at commit 3eb2e8d and at tt from the worktree just before it, which sent the ignored `option reltol` in the running search instead of starting afresh. The tolerance check ran the pump bench's lock deck in one session at tt, code 14. The figures before are those of the CI run at b52047b.
