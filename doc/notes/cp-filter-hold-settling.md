# Filter HOLD settling from the top of the window

## What failed

With a 20/0.15 um nfet_01v8 switch on the top plate of C1, the filter took 1020 ns to settle within 1 mV of VMID from 1.25 V, against a limit of 1 us. From 0.45 V it took 759 ns.

## Cause

Above VMID the switch's source is its VMID terminal, so its gate drive is 0.95 V less a threshold raised by body effect. Its resistance then adds to the 700 Ohm VMID source while the 147 pF of the filter discharges.

## Fix

The C1 switch is now a 40/0.15 um nfet_01v8_lvt in four fingers. The filter settles from the window edges in 660 ns and 718 ns at tt, 761 ns and 862 ns at ss, and 578 ns and 608 ns at ff. With HOLD low the three switches leak at most 0.035 nA at ss, 100 C.

## Runs

The loop-filter testbench, HOLD settling case from both window edges, at tt with the old and the new switch, then at ss and ff (schematic).
