# Linear-mode delay at ss

## What failed

The loop model would have refused the linear-mode curve measured at ss, because it took the PFD's delay D to be at most 0.45 of a reference period. D is 5.18 ns at ss against 3.71 ns at tt and 2.61 ns at ff, which is 0.52 of a period.

## Cause

The limit was set with D near 3 ns in view. The two RC halves of D follow the resistor and capacitor corners and the gates' delay, so D grows by 40 % from tt to ss, and the lock point sits near −D/2 = −2.6 ns.

## Fix

A model cycle spans half a period either side of its REF edge, so DIV at −D/2 with the ±1 ns of T_vco·t[n] about it stays inside the cycle up to D of 0.6 periods. That is now the model's limit, and tests/test_loop_model.py holds a case at 5.5 ns that settles at −D/2 with no PWIN. The pump bench pairs REF and DIV edges within 4.5 ns for the same reason.

## Runs

`benches/pll_bench.py model --corner ss` on the schematics. The first run stopped in the pump bench, whose pairing window was then 3 ns, after it had printed D, and showed the limit before the model saw the curve. The runs after both changes read the curve through.
