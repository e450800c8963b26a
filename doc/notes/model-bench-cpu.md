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

## Runs

`benches/pll_bench.py model` at tt, ss and ff at commit c4fd685. The tt run was made in a copy of the worktree that carried the change to the control bench's lock case described in the note on the lock time with the measured curve at tt. The earlier times come from the same bench at commit 3d2c283, in a copy that also widened the pump bench's pairing window to 4.5 ns as the pump bench now does, and from `signoff sim signoff/pll.toml model` before the linear mode.
