# Merged units in the pump's extraction

## What failed

Magic extracts every finger of a unit array as a device of its own. The drawn charge pump came out as 580 transistors and capacitors where the schematic has 133 instances (MUP alone is 144 fingers of one 6/2 unit), and every transient of the pump then spent most of its time loading devices. The charge pump bench took 242 to 272 CPU s a corner on the extraction against 24 to 34 s on the schematic, and one lock cycle of the pump bench took 49.6 CPU s against 17.7 s, which would have put the pump, gain, model and loop benches far beyond CI's time.

A first Makefile rule then made the merged netlist with `signoff extract signoff/chargepump.toml`, which failed on a fresh build ("there is no file build/layout/chargepump_pex.spice") and, in a fault's patched copy, judged the old merged file against the patched schematic.

## Cause

Parallel fingers with the same nets, model, width and length are one device of m units to the simulator, but ngspice evaluates each instance line on its own. The configurations name the merged file as the cell's extraction, so `signoff extract` on them checks that file instead of writing Magic's.

## Fix

layout/merge_parallel.py writes each group of identical parallel devices as one instance with m equal to the group's size and the junction areas averaged, so their sum is unchanged (drain and source are swapped where that makes two fingers parallel). It writes mult beside m, because the kit's models scale mismatch by mult alone, and without it each merged array drew one unit's mismatch for all of its units (see the note on the trim range of the mismatch samples on the drawn PFD). Every wiring capacitor is kept. `make layout` runs `signoff extract` on a copy of the configuration without its `extracted` key, which gives Magic's own extraction matched to the schematic, and merges it into build/layout/chargepump_pex.spice. Both configurations name that file, so signoff matches it against the schematic again before any bench simulates it.

| Charge pump bench at tt, extracted | Magic's netlist | Merged |
|---|---|---|
| devices | 580 | 133 |
| wiring capacitors | 907 | 907 |
| nonlinearity_ps | 3.44 | 3.40 |
| CPU s | 272 | 43 |

## Runs

`signoff sim signoff/chargepump.toml chargepump --corner tt` on Magic's extraction and on the merged one, the pump bench at tt on the merged extraction (`signoff sim signoff/pll.toml pump --corner tt --samples 0`, 716 CPU s, spe_ps 2.50, ref_spur_dbc -52.1), and `make layout` in a fresh clone.
