# Start-up edge of the transistor divider

## What failed

The first run of ten reference cycles on transistors placed REF's first edge 1 ns after the first DIV edge, as the settling run does. Its VTUNE fell by 813 mV in ten cycles, against 170 mV in the settling run.

## Cause

While the oscillator starts, the transistor divider gives one short period (an edge at 2.7 ns, the next at 6.0 ns). REF was placed after the early edge, so the PFD paired each REF edge with the DIV edge 7.7 ns before it and pumped down for most of every cycle.

## Fix

The probe run now takes the start of the first whole DIV period, one longer than 0.8 of a reference period, and REF's first edge goes 1 ns after it. The ten cycles then lower VTUNE by 175 mV at tt, against 171 mV in the settling run.

## Run

`benches/pll_bench.py` transistor cycles at tt, before and after the change.
