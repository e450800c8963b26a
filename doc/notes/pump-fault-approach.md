# Pump bench stopped under the dummy amplifier fault

## What failed

In a CI run the fault fault_pump_dummy_amplifier (the dummy amplifier's output left off the dummy node) was not caught. With the patch applied, the pump bench read spe_ps = 516 ps at tt, but at ss and ff it stopped with "the loop is still -186 ps from its null after 6 cycles" and "+27 ps after 6 cycles". A row whose bench gives no value at a corner is an error, not a failure, so the fault's row never went from pass to fail.

## Cause

The trim search first walks REF from the lock guess to the null of code 16 along the secant of the last two cycles, and gave up after six cycles. With the amplifier disconnected, the null of code 16 lies about 1.5 ns from the guess and the pump's slope doubles, so the walk needs more steps. The walk converges in two or three cycles with the pump as designed.

## Fix

The walk may take up to twelve cycles. A pump as designed still stops after two or three, so the nominal runs cost the same. This is not enough. On a copy with the patch applied, the walk at ss now goes on until it asks for a DIV edge more than 4.4 ns ahead of REF, which falls before the cycle starts, and the bench stops with "10 REF and 9 DIV edges, 10 needed". The fault stays on the open list until the bench can report a null that lies outside the range it can place, as a failing figure that is measured and not assumed.

## Run

CI's fault run at tt, ss and ff, then the pump bench standalone at ss and ff on a copy with the patch applied and the longer walk.
