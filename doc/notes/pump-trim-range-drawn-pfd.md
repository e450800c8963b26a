# Trim range of the mismatch samples on the drawn PFD

## What was seen

In the CI run at commit 45cd71f, with the PFD's and pump's extractions, the ten fixed-seed mismatch samples of the pump bench at tt ended their trim searches on codes 1 to 31, and sample 10 read 24.19 ps at code 31, the top of the trim's range, against the row's 25 ps. The row is met, but with 0.8 ps to spare. On the schematics (CI run at b52047b) the samples read 0.37 to 8.25 ps on codes 0 to 24, and sample 10 ended on code 24 with 8.25 ps.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| trim code | 22 | 17 | 6 | 5 | 16 | 1 | 3 | 14 | 4 | 31 |
| spe_ps | 7.46 | 1.80 | 2.89 | 5.63 | 2.08 | 2.30 | 0.97 | 0.67 | 0.88 | 24.19 |

## Cause

Not found by a run yet. The samples now draw mismatch on the PFD's devices as well as the pump's, and the drawn PFD makes the two halves of D unequal (12.6 and 17.4 um resistors) to put EARLY's threshold at the null of code 16. A mismatch of the halves or of the window's delay moves EARLY's threshold against the null, and the trim can only move the null. Sample 10 needs a code beyond 31 on the extraction where it needed 24 on the schematics, so in that sample the threshold or the null moved by more than seven codes, and the trim's range no longer covers it.

## Fix

None yet. The first runs to make are the PFD alone with mismatch (EARLY's threshold and D of each sample) and the samples' nulls at codes 0 and 31, which tell the PFD's share apart from the pump's.

## Runs

`signoff run signoff/pll.toml` in the CI run at commit 45cd71f (pump bench at tt, samples 1 to 10).
