# Pump charge short of Icp at large width differences

## What failed

In the first cut the net charge at a width difference of +1 ns and -1 ns was +248.6 fC and -261.2 fC, where 300 uA gives 300 fC. The gain over that range was about 255 uA.

## Cause

While one current is steered to CP, CP moves quickly on C2 (5.3 pF) because R1 isolates C1, and the cascode drain of that source follows it. The charge that moves the drain comes out of the pump current and is dumped into the dummy node when the pulse ends, so the loss grows with the ratio of the drain capacitance to C2 and with the width. The source that stays on the dummy node during the difference also pulls the dummy node away from CP by up to Icp times the width over 1 pF, faster than the buffer (about 40 uA a half) can restore it, and its drain jumps back when it is switched to CP.

## Fix

Folding the cascodes and halving the PMOS steering switches (see the note on the steering offset) brought the charge at +1 ns and -1 ns to +284.7 fC and -277.5 fC, and the gain near zero width to 295 uA. The rest stays in this cut. The loop model takes the measured charge-versus-width curve, so it sees the same gain.

## Runs

The charge-pump testbench, switching case at S = 4 and T = 16 with CP preset to VMID, at tt on the schematic, before and after the change.

## Later

The dummy node now has 20 pF and a two-stage amplifier, and the steering makes before it breaks. With the filter as load at tt the gain is 292 uA over +-1 ns and the curve departs 0.7 ps from its line with ideal drive (see the notes on steering that broke before it made and on the dummy amplifier).
