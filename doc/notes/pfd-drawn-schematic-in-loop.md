# The drawn PFD in the loop

## What failed

The PFD was drawn in Magic (layout/pfd.tcl at commit 39cd1e2) and passed its own configuration: zero DRC errors, an LVS match, the reset-via fault caught, and pfd_overlap 257.7, 330.2 and 198.3 ps at tt, ss and ff on the extraction. To get there, its reset loop was cut from five stages to three and sized for the drawn wiring, and the estimated wire loads left the schematic. signoff/pll.toml kept the PFD's schematic, because on the extraction the pump bench's linear-mode PWIN sweep never saw PWIN set on the DIV-leading side.

The CI run at commit 1336246 then simulated that schematic in the loop's configuration, beside the drawn pump's extraction:

| Figure | tt | ss | ff |
|---|---|---|---|
| pump bench trim code (14, 16 and 18 before) | 27 | 28 | |
| static_phase_error (at most 25 ps) | 10.0 ps | 33.9 ps | bench stopped |
| reset overlap in the pump bench | 104 ps | 152 ps | |
| loop bench, ten cycles' correction of a 200 ps step (the model: about -65 ps) | +2.3 ps | -52.4 ps | |
| loop bench, locked | 0 | 1 | |

At ff the pump bench stopped with "PWIN does not change over the DIV-leading offsets", because the linear mode's PWIN threshold fell under the sweep's first distance of 2 ns.

## Cause

The schematic is sized for wiring that it no longer carries, so alone it runs much faster than the drawn block: its reset overlap is 104 to 152 ps in the pump bench against 258 to 330 ps on the extraction. The shorter pulses move the pump's null by about nine trim codes, to the top of the trim's range at ss, and the linear mode's window and delay move with them. Neither the schematic nor the extraction of that PFD stands for the drawn block in the loop's benches.

## Fix

The drawn PFD was taken back out of the product, so the loop's configuration simulates the PFD that the earlier CI runs held, beside the drawn pump. The PWIN sweeps now start 1 ns from the settled offset, which a threshold under 2 ns needs in any case. The PFD is now back, and the cell pfd of signoff/pll.toml carries its layout key, so the pump, gain, model and loop benches simulate its extraction. PWIN, D and EARLY's threshold were mended on the extraction first (see the notes on PWIN and on EARLY's threshold on the extracted PFD).

## Runs

`make test` on a clean clone at commit 1336246 (pump bench at tt, ss and ff, loop bench at tt and ss; schematic PFD, extracted pump), and `signoff run signoff/pfd.toml` in the same run.
