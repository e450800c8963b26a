# PFD reset gate loading the flop outputs

## What failed

The first working cut took the reset NAND straight from the flop outputs and fed the arbiter from UP and DN. UP minus DN then followed the phase offset with a step near zero. Between dt = 0 and dt = 50 ps it grew by 57 ps, and beyond 50 ps it stayed about 8 ps above dt on each side. Over the full sweep the worst departure from dt was 8.5 ps after removing the offset at dt = 0.

## Cause

A two-input gate whose output does not switch loads its input less than one whose output does (Miller charge). When REF leads by 0.5 ns, the reset NAND output holds still as UP rises and switches when DN arrives. The leading output then rose 2.6 ps sooner and the late output 1.3 ps later than when both edges arrive together. The leading flop also reset about 2 ps later than the late one. The arbiter NAND latch on UP and DN added the same kind of state-dependent load on the output side, and both errors shrink to nothing when the two edges coincide. The result is a kink in the charge-versus-phase curve inside the range that the requantizer spans, where it can fold quantization noise into fractional spurs.

## Fix

Each flop output now drives one tap inverter (uon, don), whose input load does not depend on the state of the other side. The reset is a NOR of the taps followed by one inverter onto the clear line, and the arbiter and the window gate also sit on the taps. To hold the overlap near 250 ps the reset NOR has a 5 um pull-up stack and the clear-side pull-ups in the flops were widened.

| Figure at tt | Before | After |
|---|---|---|
| UP minus DN at dt = 0.5 ns, offset removed | 508.4 ps | 500.9 ps |
| worst departure from dt, offset removed | 8.5 ps | 1.7 ps |

A smaller step remains between the two signs of dt, 2.6 ps at tt, 4.9 ps at ss and 1.6 ps at ff. It was not traced further in this cut.

## Runs

The block testbench (pfd.sp) at tt, dt = 0 and 0.5 ns, with the internal edges measured, and its sweep script (since replaced by the pump bench) at tt before and after the change. All figures come from the schematic.
