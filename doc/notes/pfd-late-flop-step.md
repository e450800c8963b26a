# PFD pulse widths depend on which input came last

## What failed

Driving the pump, UP minus DN less the offset jumped by 6.6 ps between offsets of the two signs at tt: the later pulse lasted 282.4 ps when REF came last and 296.5 ps when DIV came last. Through the pump this is a step of the charge curve at zero offset, where the requantizer keeps the loop.

## Cause

Two things. The reset NOR put UP's tap next to its output and DN's tap next to the supply, so a late DIV had to wait for the middle node of the stack. And the flop that fired last was cleared about 75 ps after its qb had fallen, while the earlier flop had settled: its qb stack still held charge, so it cleared 2 to 3 ps faster.

## Fix

The reset NOR is two half stacks with their inputs swapped. In each flop the clear input of the qb gate sits next to the output, so the clear no longer charges the stack, its pull-down is 2.52 um, and the output gate is 3.36 um, which also clears the flop faster. The step between +-100 ps is now 2.1 ps at tt, 3.0 ps at ss and 1.9 ps at ff. Before the change it was 6.6 ps at tt, and with the split NOR alone 5.0 ps at ss and 3.8 ps at ff.

A second attempt made every gate of the PFD twice as wide (the input stage kept). It cut the spread of UP minus DN over mismatch samples from about 6 ps to about 3.5 ps, but it raised the step to 4.4 ps at tt and 5.2 ps at ss and brought the overlap at ff down to 182 ps, so it was not kept.

## Runs

The pump bench's lock deck with the pump as load at offsets of 0, +-20, +-100, +-300 and +-1000 ps at tt, ss and ff, with the flops' internal nodes saved, and the same with equal 20 fF loads in place of the pump. Mismatch figures come from six samples at tt (schematic).
