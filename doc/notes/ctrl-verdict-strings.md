# Failed case verdicts read as passes

## What failed

While D and the phase step were varied around the l1_switch case, results.json held `"passed": "False"` for cases whose checks had failed. The control bench counted a case as failed only when its verdict was false in Python, and the string "False" is not, so those cases would have been counted as passes.

## Cause

A verdict built from numpy comparisons is a numpy boolean. JSON has no such type, and the writer of results.json turns every type it does not know into a string.

## Fix

The cosimulation turns every verdict into a Python bool before writing it, and the bench counts a case as passed only when its verdict is exactly true. A unit test (tests/test_control_measure.py) feeds the counting a true verdict, the string "False", a missing verdict and the number 1, and expects three failures.

## Run

`benches/control_bench.py --case l1_switch`, RTL in Icarus around the loop model at its nominal parameters, with D and the phase step varied by hand before the l1_kick_table case took over that sweep.
