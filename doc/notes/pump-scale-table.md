# Pump scale table and the gain law of the oscillator

## What failed

The provisional pump scale table assumed that Kvco/N follows f² over the range and stepped S from 5 to 4 at 2.38 GHz and to 3 at 2.42 GHz. With the oscillator as built, the gain bench at tt found Icp·Kvco/N from 988 to 1362 A·Hz/V over the six words at the ends of each scale and both ends of the reachable window, ±16 % about its centre, and the crossover moved from 0.85 to 1.14 MHz with the first filter.

## Cause

Kvco does not rise as f³ from band to band. The larger swing of the upper bands smears the varactor's C-V curve, so the measured Kvco rises about as f² and Kvco/N about as f. Over 2.34 to 2.46 GHz that is 5 %, less than one scale step of the pump (1/12, 8 %), so each step of the table moved the loop gain further than the frequency did.

## Fix

One scale serves every word: the table holds the single entry (0, 4), Icp of 300 µA at S = 4. At tt, Icp·Kvco/N then spans 1056 to 1292 A·Hz/V, ±10 %, most of it between the two ends of the reachable window, where the pump's gain differs by 9 % and Kvco by 6 %. The crossover stays within 0.89 to 1.15 MHz at tt, ss and ff.

| Corner | Kvco at 2.34 GHz, window ends (MHz/V) | Kvco at 2.46 GHz, window ends (MHz/V) |
|---|---|---|
| tt | 80.2, 85.0 | 90.1, 94.3 |
| ss | 86.4, 81.7 | 98.8, 90.4 |
| ff | 73.5, 79.5 | 83.1, 88.8 |

## Runs

The gain bench at tt with the provisional table and the first filter, then at tt, ss and ff with the single scale and the current filter, schematic.
