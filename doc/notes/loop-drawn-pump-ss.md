# Ten transistor cycles with the drawn pump at ss

## What failed

With the drawn pump's extraction in the loop's configuration, the loop bench at ss read locked = 0. The settling run locked (settle 3.48 us, model_err_pct 4.42 %), but the ten transistor cycles took back +2.98 ps of a 196 ps step where the model takes back -54.1 ps, so the correction had the wrong sign. At tt the same configuration locked, with a correction of -38.95 ps against the model's -64.5 ps, and at ff with -41.3 ps against -62.3 ps (model_err_pct 4.09 %).

## Cause

The bench, not the pump. The ten cycles' correction is the transistors' change of the corrected offset less the model's change from the same state without the step. The bench read that state (CP, C1's top and VTUNE) at the first REF edge. With LIN high, DIV leads REF by about 2.6 ns at ss, and the pump's DN pulse starts at DIV, so at REF edge the pump had already run 2.6 ns: CP read 0.644 V there against 0.729 V just before the DIV edge. The model then put that cycle's whole charge on top of a CP already 85 mV low, so without any step it drifted -64 ps in ten cycles, and the transistors' -61 ps change netted out to +3 ps. VTUNE, read at one instant, also carried the tank's 2 f0 ripple (55 mVpp at ss). At tt and ff the same error lay under the corrections, which is part of why they fell short of the model's.

The transistor runs were sound: their corrected offsets fell steadily from 2717 to 2646 ps over the ten cycles.

## Fix

The loop model takes its start from voltages read where the pump is idle (`state_from_quiet` in the loop model: free relaxation from the reading to REF edge 0, which the run undoes back to the earlier edge). The bench reads the means of the three voltages over 2 ns ending 0.1 ns before the cycle's earlier edge, which also averages VTUNE's ripple over nearly ten of its periods (`quiet_state`). The settling run's comparison uses the same reading.

Replayed on the saved folders of the failing runs (every ngspice log as it was, only the post-processing new): at ss the correction reads -60.9 ps against the model's -54.5 ps and locked = 1; at ff -48.4 ps against -62.3 ps; model_err_pct moves from 4.42 to 4.41 % at ss and stays at 4.09 % at ff. A new run of the loop bench at tt with the fixed bench locked, with a correction of -51.0 ps against the model's -64.5 ps (it was -39.0 ps) and model_err_pct 3.36 % (1484 CPU s).

## Runs

`signoff sim signoff/pll.toml loop --corner ss` and `--corner ff` at commit 76f2bc0 (drawn pump, merged extraction, the PFD's schematic), and the loop bench at tt before it; the replays of the ss and ff folders with the fixed bench, and `signoff sim signoff/pll.toml loop --corner tt` at commit 9b8b957.
