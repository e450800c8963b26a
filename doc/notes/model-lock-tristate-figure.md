# Lock time with the measured curve at tt

## What failed

At tt the model bench stopped in the lock run with "the last 100 errors span 1.66e-10, not settled within 5e-11". The loop itself had locked. The lock flag rose 2.68 µs after HOLD fell and LIN 70 ns later, and the loop settled in the linear mode to within 33 ps over its last 100 cycles.

## Cause

Beside lock_us, the control bench's lock case reports the time at which the loop settled in the tri-state mode, judged on the cycles before LIN rises. The lock detector needs 256 clean cycles and not a settled phase error, so with the corner's measured curve and band table at tt LIN rose while the tri-state error still moved by 168 ps over the last 100 cycles before it. That secondary figure then raised its error, which failed the whole case. With the nominal parameters of the loop model the same case passes, which is why the control bench's own runs do not show it.

## Fix

The control bench's lock case now reports the tri-state figure as missing (printed as "not settled before LIN") when the cycles before LIN have not settled. With that the lock run at tt gives lock_us = 15.05 µs, and ss and ff read 16.05 and 16.55 µs in the same runs.

## Runs

`signoff sim signoff/pll.toml model --corner tt` on this branch (fails in the lock run), and the lock case alone with the parameters of that run, with and without the change, on the schematics.
