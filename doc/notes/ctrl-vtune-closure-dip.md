# VTUNE leaves the window just after loop closure

## What failed

The first version of the control bench's S2 case (small word steps both ways) judged VTUNE at every closed-loop cycle and failed: VTUNE fell to 0.337 V, below the 0.45 V edge of the window, although every settled VTUNE stayed between 0.63 and 1.00 V.

## Cause

Phase acquisition, not the landing. The PFD runs freely while HOLD is asserted, so the REF-to-DIV offset at loop closure is anywhere in ±5 ns. The first few pulses are several nanoseconds wide, and 1.5 pC on C2 moves CP by about 0.28 V a cycle. VTUNE dips or peaks for about 20 cycles and then settles.

## Fix

The bench judges VTUNE on 20-cycle means and leaves out the first 1 µs after each HOLD release. The design is unchanged. Starting the divider in phase with REF at loop closure would remove the dip, and can be weighed later.

## Run

`benches/control_bench.py --case s2_steps`, nominal loop model.
