# Beta multiplier without start-up

## What failed

With the kick device (XMS3) removed, the core stays in its zero-current state after a 100 ns supply ramp from zero. The IB_VCO output reads 0.56 nA at 2.9 us and VMID sits at 0.49 V, against 102 uA and 0.849 V with the kick in place.

## Cause

The beta multiplier has a second stable point at zero current. A supply ramp that starts every node at zero leaves it there.

## Fix

A weak pull-up (XMS1) holds the kick device on while VN is low, and XMS2 turns it off once the core carries current. With the kick in place the currents and VMID settle in 0.26 to 0.34 us from the start of the ramp at tt, ss and ff, and a 10 us ramp also reaches the full current.

## Runs

The bias testbench at tt with the kick device removed, and the same testbench at tt, ss and ff on the full block (schematic). The bench starts the supply ramp with every node at zero, so a core that stays off reads a start-up time equal to the whole 3 us window.
