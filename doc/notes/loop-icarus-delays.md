# Delays inside Icarus run ahead of ngspice

## What failed

The first phase-domain divider model held DIV high for 2 ns with a delay inside its Verilog and then raised the threshold. The settling run logged "time reversal in Icarus Shim VPI" about once every ten reference cycles, and the bench stopped on the error lines.

## Cause

Icarus advances to its own scheduled event. When ngspice then rejects a time step and backs up, Icarus cannot go back, so the event lands at a time that ngspice never accepted.

## Fix

The model changes its outputs only on DIV's own edges, which ngspice has accepted. DIV is high while the phase lies between a rise and a fall threshold, and both thresholds move at DIV's falling edge, when the phase is far from either.

## Run

`benches/pll_bench.py` settling run at tt, 1 us, before and after the change.
