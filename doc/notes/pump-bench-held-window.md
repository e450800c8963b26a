# Held curve window with the drawn pump at ss

## What failed

With the drawn pump's extraction in the loop's configuration, the pump bench at ss put the post-trim linear-mode curve 31.3 ps off its straight line (nonlinearity_ps), against 1.49 ps for the schematic pump of the CI run at commit b52047b, which still had the sizes from before the pump was drawn. The middle nine points agreed with that run within 3 fC. Only the two ends differed: -252.3 fC at -1 ns from the settled offset and 233.3 fC at +1 ns, each about 14 fC short of the line through the middle points. The curve's order runs from the middle outwards, so these are the last two cycles of the held run.

## Cause

The charge window of the bench, not the pump's linearity. Each cycle's charge was read over the period that ends 4.6 ns after REF. In the linear mode at ss UP falls 5.86 ns after DIV, and the drawn pump's up current stops 0.46 ns after that. At +1 ns from the settled offset the current therefore flows until 4.74 ns after REF, and its last 13 fC fall into the next cycle's window. At +0.8 ns it stops at 4.54 ns, inside the window, so the middle points were right.

The delay comes from the end of the make-before-break sequence. When UP falls, m_d must rise through BUP1 (4 um) against the drain of the widened BUN1 (36 um) and the extracted wiring before m_c falls and gu_c opens the CP switch. The same curve on the schematic pump with the same sizes and no wiring separates sizing from wiring:

| Held curve at ss, code 20 | Extraction | Schematic, same sizes |
|---|---|---|
| UP falls, after REF at +1 ns | 4.281 ns | 4.274 ns |
| m_d rises | 4.500 ns | 4.441 ns |
| m_c falls | 4.652 ns | 4.548 ns |
| gu_c rises (CP switch open) | 4.743 ns | 4.601 ns |
| Departure, window closing 4.6 ns after REF | 32.2 ps | 3.17 ps |
| Departure, window closing 5.2 ns after REF | 1.06 ps | 1.24 ps |

The sizing alone lets 1 fC escape the window, and the wiring adds the rest. The PFD's output pair is not the cause either, although it drives the wider pump inputs slowly at ss (10 to 90 % edges of 263 ps on UP rising and 172 to 209 ps on DNB in the extraction's run). Its edges are the same in every cycle, and with the later window the curve is straight.

A held run that repeats the end points after the curve shows that the reading depends only on the cycle before it (extraction, window closing 4.6 ns after REF):

| Cycle | After | Charge |
|---|---|---|
| -1 ns | +1 ns | -251.96 fC |
| -1 ns | -1 ns | -265.20 fC |
| +1 ns | +1 ns | 247.11 fC |
| +1 ns | 0 | 233.19 fC |
| 0 | +1 ns | +4.99 fC |
| 0 | -1 ns | -8.13 fC |

A +1 ns cycle reads low whatever came before, and the cycle after it reads 13 to 14 fC high. Nothing grows along the alternating sequence.

## Fix

The held runs were first given a window that closes 5.2 ns after REF, with the lock runs left at 4.6 ns (commit e915f1a, PFD's former schematic). With the drawn PFD's extraction the pulses end later still, so every lock run now reads its charge over a window that closes 5.5 ns after REF (see the note on the pump bench's window on the extracted PFD at ss). The figures below come from the 5.2 ns held window on the PFD's former schematic.

| Pump bench, drawn pump's extraction, PFD's former schematic | tt | ss | ff |
|---|---|---|---|
| nonlinearity_ps, window closing 4.6 ns after REF | not run | 31.34 | 4.45 |
| nonlinearity_ps, held window closing 5.2 ns after REF | 0.44 | 0.85 | 4.45 |
| spe_ps | 2.50 | 11.24 | 4.30 |
| trim | 18 | 20 | 16 |
| ref_spur_dbc | -52.12 | -51.36 | -53.26 |

The model bench takes the same curve for the fractional spur. At ss it read frac_spur_dbc -50.8 dBc with the 5.2 ns held window, against -49.7 dBc in the single-bench run at commit 76f2bc0 with the cut window. At ff the curve still departs 4.45 ps, from its short pulses and not from the window: points repeated in a held run at ff agree within 1.2 fC, and the curve bows from -4.2 ps at -1 ns to +4.1 ps at +0.4 ns and -3.9 ps at +0.8 ns, where DN lasts about 0.5 ns.

## Runs

`signoff sim signoff/pll.toml pump --corner ss --samples 0` on the drawn pump's merged extraction before the change at ss (567 CPU s; the 4.45 ps at ff before the change comes from an earlier run of the same configuration, not repeated) and after it at commit e915f1a at tt, ss and ff (619, 712 and 697 CPU s). Held runs of the bench's lock deck at ss, at code 20 from the settled offset of -2576.19 ps, on the extraction (21 cycles after two settling cycles, 250 CPU s) and on the schematic (15 cycles, 159 CPU s), with the charges read again over later windows from the same records, and a held run at ff at code 16 (17 cycles, 164 CPU s). `signoff sim signoff/pll.toml model --corner ss --samples 0` after the change (311 CPU s).
