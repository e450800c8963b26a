# CML 2/3 cell with low resistors at ss

## What failed

At the crossed corner ss_passives_low (ss transistors, 1.71 V, 100 °C, res_high_po and MIM at their low corner) the divider bench counted 23 of 48 periods wrong at 1.9 GHz. Every odd modulus came out even, so cell 1 never swallowed a cycle properly. At 2.9 GHz cell 1 stopped after the first word with P0 high, and DIV gave three edges in all. At ss, with the resistors at their high corner, the same bench counts every period right.

## Cause

The latch swing in cell 1 fell from 0.58 V at ss to 0.44 V. The tank's common mode at this corner is 0.908 V and the bias current is 48 % above nominal (74 uA), so at each clock crossing the clock pair's gate-source drop leaves the tail devices too little drain voltage, and the tail delivers about 260 uA (judged from the swing) instead of 370 uA. A beta-multiplier current rises as res_high_po falls, which would hold the swing I·R if the tail could follow. With the current capped, the 15 % lower load resistance lowers the swing by as much. The modulus master then no longer reached a full level, the swallow device (six times the data device) conducted in both states, and F1 went asymmetric enough for the CML-to-CMOS converter to stop.

## Attempts

| Change in div23_cml | ss_passives_low, 2.9 GHz, 14 words | Least MODIN setup |
|---|---|---|
| as built | stops | |
| every IB_DIV mirror twice as wide, for a lower drain saturation voltage | stops | |
| clock pairs 6 um instead of 4 um | stops | |
| both of the above | stops | |
| four tail units instead of five, loads 2.5 kOhm | counts right | 9 ps |
| loads 2.35 kOhm, tails as built | counts right | 111 ps |

## Fix

The eight load resistors are 2.35 kOhm (l = 1.268 um) instead of 2 kOhm. The swing at ss_passives_low is back to about 0.56 V, and the cell still counts at ss, ff, ss_cold, ff_hot_low and ff_passives_high in the same short runs. Note that the swing at the other corners rises by the same 17 %.

## Runs

`benches/pll_bench.py divider --corner ss_passives_low`, standalone, then short runs of the bench's deck (16, 17, 31 held and ten random words) with each variant of the cell at 2.9 GHz, and at 1.9 GHz for the last one. All figures come from the schematic.
