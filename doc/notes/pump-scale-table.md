# Pump scale table and the gain law of the oscillator

## What failed

The provisional pump scale table assumed that Kvco/N follows f² over the range and stepped S from 5 to 4 at 2.38 GHz and to 3 at 2.42 GHz. With the oscillator as built, the gain bench at tt found Icp·Kvco/N from 988 to 1362 A·Hz/V over the six words at the ends of each scale and both ends of the reachable window, ±16 % about its centre, and the crossover moved from 0.85 to 1.14 MHz with the first filter.

## Cause

Kvco does not rise as f³ from band to band. The larger swing of the upper bands smears the varactor's C-V curve, so the measured Kvco rises about as f² and Kvco/N about as f. Over 2.34 to 2.46 GHz that is 5 %, less than one scale step of the pump (1/12, 8 %), so each step of the table moved the loop gain further than the frequency did.

## Fix

One scale serves every word: the table holds the single entry (0, 4), Icp of 300 µA at S = 4. At tt, Icp·Kvco/N then spans 1055 to 1306 A·Hz/V, ±11 %, most of it between the two ends of the reachable window, where the pump's gain differs by 9 % and Kvco by 6 to 8 %. The crossover stays within 0.89 to 1.14 MHz at tt, ss and ff.

| Corner | Kvco at 2.34 GHz, reach ends (MHz/V) | Kvco at 2.46 GHz, reach ends (MHz/V) | Crossover (MHz) |
|---|---|---|---|
| tt | 79.9, 85.9 | 90.1, 95.3 | 0.89 to 1.10 |
| ss | 85.5, 83.1 | 97.8, 92.5 | 0.95 to 1.06 |
| ff | 76.6, 81.7 | 86.3, 91.1 | 0.96 to 1.14 |

## Runs

The gain bench at tt with the provisional table and the first filter, then at tt, ss and ff with the single scale and the current filter, schematic.
