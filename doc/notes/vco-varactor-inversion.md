# Oscillator varactor: inversion branch

## What failed

The first varactors tied source, drain and well of each pfet_01v8 to VTUNE, with the gate taken from the tank through its coupling capacitor and biased from the ladder. Kvco sagged at both ends of the window and fell hard at the top. In band 7 at tt the gain per 0.1 V step rose from 84 MHz/V at 0.5 V to 108 MHz/V at 0.8 V and fell to 60 MHz/V at 1.2 V, a spread of 34 % about the mean. Spreading the segment biases further apart and reweighting the widths made it worse (38 %) and cut the varactor range from 73 MHz to 50 MHz.

## Cause

With source and drain on the well, the device has a U-shaped C-V curve. The accumulation branch gives the wanted fall of capacitance as VTUNE rises, but below about VGB = -0.5 V the channel inverts and capacitance rises again. The tank swing at the gate (about ±0.5 V) reaches the inversion branch once VTUNE is well above the segment bias, and that part of the cycle works against the accumulation branch.

## Fix

Source and drain now sit on VSS while the well stays on VTUNE. The gate never falls far enough below the source for the channel to invert, so capacitance falls steadily with VTUNE. With biases of 0.8, 1.1 and 1.4 V the new connection gave 88 MHz of range with a 22 % spread, and restaggering the three segments brought band 7 at tt within ±4 % over the window.

| VGB (V) | Tied to well (fF) | Source and drain on VSS (fF) |
|---|---|---|
| +0.95 | 41.1 | 41.1 |
| -0.45 | 11.2 | 10.2 |
| -0.85 | 21.9 | 8.5 |

## Runs

The table comes from a varactor C-V deck at tt (one 10 µm × 0.5 µm device, AC at 2.4 GHz, schematic). The Kvco figures come from the oscillator's block deck at tt, band 7, nine VTUNE points from 0.45 V to 1.25 V, on the schematic with the earlier varactor connection. Both decks have since been replaced by the osc bench.
