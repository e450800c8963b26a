# CML 2/3 cell with reference-voltage OR inputs

## What failed

The first cut of div23_cml built its two logic inputs as single-ended OR gates against a reference half a swing below VDD. The state master took F1 bar and M & P on one side and the reference on the other, and the modulus master took F1 and MODIN bar the same way. With MODIN held high and P low, MODOUT never rose, because the modulus master lost its state within 60 ps of every rising edge. With P high the cell stopped in a mid-level state and did not divide at all.

## Cause

The master closes on the same input edge that opens the slave it samples. With a sine clock both clock pairs are only partly switched for about 50 ps around the crossing, so the slave output starts to move while the master is still tracking. A full differential input gives the master 0.5 V of margin to ride this out, but a reference input has only the 0.25 V between the low level and the reference. The master sampled 0.14 V instead of 0.43 V and the regeneration went the wrong way.

## Fix

Every latch input is now a full differential pair. MODIN selects between the F1 pair and a forced zero through two NMOS switches driven rail to rail, which cost about 50 mV of headroom. The swallow term M & P is a single wide device (12 um, six times the data device) on the master_n side, in series with a static switch driven by P, so that it outvotes the data pair only while M is high in state A.

## Runs

A single-cell testbench (the cell with MODIN tied high, 0.3 V per side at 2.9 GHz, common mode 0.85 V) at tt with P low and P high, before and after the change. That testbench has since been folded into the divider bench. All figures come from the schematic.
