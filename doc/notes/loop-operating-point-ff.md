# Operating point of the transistor loop at ff

## What failed

At ff the probe before the ten transistor cycles ran for over 14 CPU minutes without reaching its first time point. Its log read "source stepping failed" and "Transient op started". The same deck at tt found its operating point by source stepping in about 20 s.

## Cause

The transistor runs set `.option gminsteps=0`, which leaves source stepping as the only way to the operating point once the plain Newton iteration fails. At ff source stepping fails on the whole loop, and ngspice falls back to a transient operating point, which is very slow on about 1000 transistors. It failed with the oscillator's preset nodes and the tank kick removed as well, keeping only the filter's voltages and the cleared PFD, so the presets are not the cause.

| Probe deck, operating point only | Method that converged | CPU |
|---|---|---|
| tt, gminsteps 0 | source stepping | 20.5 s |
| tt, gmin stepping allowed | source stepping, after both kinds of gmin stepping had failed | 97.5 s |
| ff, gminsteps 0 | none within 150 s (transient operating point) | |
| ff, gmin stepping allowed | true gmin stepping | 64.7 s |
| ff, gmin stepping allowed, .nodeset from the probe's solution | plain Newton | 5.7 s |
| tt, gminsteps 0, .nodeset from the probe's solution | plain Newton | 4.8 s |

## Fix

The transistor runs leave gmin stepping on, which costs about 75 s more at tt than before. The run after each probe reads the probe's initial transient solution from its log and gives it as a `.nodeset` for every node that its `.ic` card does not preset, so that run converges by plain Newton steps.

The probe itself now starts from a `.nodeset` pieced together from the bench's oscillator, pump curve and divider runs, and also converges by plain Newton steps (see the note on the loop bench's CPU time).

## Run

The probe deck of `benches/pll_bench.py loop --corner ff` (schematic, before the PFD's linear mode), cut to a 20 ps transient, with the variants in the table, and the probe deck at tt likewise.
