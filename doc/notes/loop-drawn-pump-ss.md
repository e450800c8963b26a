# Ten transistor cycles with the drawn pump at ss

## What failed

With the drawn pump's extraction in the loop's configuration, the loop bench at ss read locked = 0. The settling run locked (settle 3.48 us, model_err_pct 4.42 %), but the ten transistor cycles took back +2.98 ps of a 196 ps step where the model takes back -54.1 ps, so the correction has the wrong sign. At tt the same configuration locked, with a correction of -38.95 ps against the model's -64.5 ps, and at ff with -41.3 ps against -62.3 ps (model_err_pct 4.09 %).

The pump bench at ss on the same extraction put the linear-mode curve 31.3 ps off its line. Its ends at -1 and +1 ns from the settled offset carry -252.3 and 233.3 fC, against -265.8 and 243.8 fC on the schematic pump of the CI run at b52047b, while its middle points agree within 3 fC. spe_ps was 11.2 ps at trim code 20, and filter_null_shift_ps -46.6 ps.

## Cause

Not found yet. The drawn pump's make-before-break drivers were widened for their wiring, and the extraction adds about 18 to 25 fF on each latch net. The compressed ends of the curve suggest that at ss a pulse of the linear mode near its shortest no longer delivers its full charge, which would also weaken the ten cycles' response to a step. That has not been shown by a run.

## Fix

None yet. The loop's configuration keeps the drawn pump, so this case fails CI until it is mended. The first runs to make are the pump alone at ss with the linear mode's shortest pulses, and the ten cycles at ss with the schematic pump of the same sizes, which tells the drivers' sizes apart from the wiring.

## Runs

`signoff sim signoff/pll.toml loop --corner ss` and `signoff sim signoff/pll.toml pump --corner ss --samples 0` at commit 76f2bc0 (drawn pump, merged extraction, the PFD's schematic), the same loop bench at ff, and the loop bench at tt before it.
