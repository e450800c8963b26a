# Extra DIV edges from the divider model

## What failed

The first 5.5 us settling run at tt with the phase-domain divider model counted 570 DIV edges against 550 REF edges. Its DIV periods alternated between about 5 and 15 ns, the PFD saw DIV lead by several nanoseconds every cycle, and VTUNE ran to the top of its range.

## Cause

DIV is high while the oscillator phase lies between a rise and a fall threshold, and both thresholds come from the logic model as bit words through DAC bridges. Both words moved at DIV's falling edge with the same 200 ps ramp. The fall word passed the phase within a few picoseconds while the rise word still lay below it, so DIV rose again for a moment, an extra rising edge.

## Fix

The rise word now ramps in 1 ps, and the fall word passes through a 100 ps digital delay before its 200 ps ramp, so the rise threshold is above the phase before the fall threshold moves.

## Run

`benches/pll_bench.py` settling run at tt, 5.5 us before and 300 ns after the change (DIV periods all near 10 ns).
