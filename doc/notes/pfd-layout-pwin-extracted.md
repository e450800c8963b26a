# PWIN on the extracted PFD

## What failed

The pump bench at tt, run on the extracted PFD with every other block as its schematic, stopped with "PWIN does not change over the REF-leading offsets". PWIN stayed low in every tri-state cycle up to 2.62 ns of REF lead, where the schematic sets it from 1.58 ns. The same run put the linear-mode null at -2.20 ns, against -1.80 ns on the schematic, so the delay D is also about 0.8 ns longer on the extraction.

On the extraction of commit 1d696f7, whose bottom row sits where the first three-row layout had it, the tri-state sweep passes: PWIN is clear at 1.81 ns of REF lead and 1.79 ns of DIV lead and set at 2.17 and 2.20 ns. The bench then stops with "PWIN does not change over the DIV-leading offsets" in the linear mode. There PWIN is set from 2.0 ns on the REF side of the settled offset, but never on the DIV side over 2 to 6 ns from it, where the schematic sets it from 2.74 ns.

## Cause

Only part of it is known. A short deck (tt, REF and DIV from 50 Ohm, 25 fF on each output, REF 2 ns ahead) gives these crossings of half the supply:

| Step | Schematic | Extracted layout |
|---|---|---|
| REF to uq rises | 0.33 ns | 0.60 ns |
| uq rises to anyq rises | 0.13 ns | 0.33 ns |
| anyq rises to the window ramp crosses | 1.51 ns | 1.80 ns |
| ramp to late rises | 0.16 ns | 0.26 ns |

The window NAND is a minimum gate on 15 fF of anyq wiring, and each delay cell's ramp node carries 7 to 12 fF of wiring beside its 46 fF capacitor. The two resistor segments in series measure 2.6% above one resistor of the same length, which is too little to matter. In that deck PWIN is still set at 2.0 ns of REF lead, and at 2.6 ns on the extraction of commit 1d696f7, where the window flop's clock comes 0.74 ns after late rises. The pump bench's failure at 2.62 ns is therefore not explained by these delays alone, and no run has yet found the rest.

## Fix

None yet. The PFD's cell in signoff/pll.toml must not take its layout key until PWIN and D hold on the extraction, because the pump bench stops on it. The window NAND, the delay cells' ramp nodes and the window flop's clock (rstw, from a minimum inverter over 21 fF of wiring to the bottom row) are the first places to look.

## Runs

benches/pll_bench.py pump at tt with SIGNOFF_NETLIST pointing at the extraction of commit f7bbad5, and again at 1d696f7, with the other blocks' schematics (726 CPU s for the second run). The short deck is outside the project.
