# Pump bench stopped under the dummy amplifier fault

## What failed

In a CI run the fault fault_pump_dummy_amplifier (the dummy amplifier's output left off the dummy node) was not caught. With the patch applied, the pump bench read spe_ps = 516 ps at tt, but at ss and ff it stopped with "the loop is still -186 ps from its null after 6 cycles" and "+27 ps after 6 cycles". A row whose bench gives no value at a corner is an error, not a failure, so the fault's row never went from pass to fail. The fault also reran the whole pump bench at every corner, about 530 CPU s at tt.

## Cause

The trim search first walks REF from the lock guess to the null of code 16 along the secant of the last two cycles. With the amplifier disconnected, the null of code 16 lies about 1.5 ns from the guess and the pump's slope doubles, so the walk needs more steps. With the walk lengthened to twelve cycles, the walk at ss went on until it asked for a DIV edge more than 4.4 ns ahead of REF (PERIOD - SAMPLE_AFTER), which falls before the cycle starts, and the bench stopped with "10 REF and 9 DIV edges, 10 needed".

## Fix

The fault is now aimed at the charge pump bench (`benches/pll_bench.py chargepump`), which drives the pump alone with UP and DN as the tri-state PFD drives them and holds CP at 0.45 V, VMID and VDD - 0.55 V. Its project row pump_linearity holds the schematic pump to the drawn pump's 5 ps. Without the dummy amplifier the dummy node drifts with every unpaired pulse, and the curve bends.

| Corner | nonlinearity_ps as designed | With the fault | CPU s with the fault |
|---|---|---|---|
| tt | 1.81 | 26.17 | 19 |
| ss | 2.06 | 38.58 | 23 |
| ff | 2.04 | 17.99 | 24 |

The pump bench also no longer stops when the walk points at a null beyond the offsets it can place. Once the walk's estimate, less or plus the probe offset, falls outside that range, the bench reads EARLY's threshold at code 16 and prints spe_ps as the distance of the walk's estimate from it, with `null_beyond_range = 1` and a progress line that gives the estimate and the range. No trim search or curve follows, so a broken pump still gives a failing static phase error at every corner. On a copy with the patch applied the pump bench at ss walked to an estimated null at -4.664 ns, beyond the -4.074 ns that it can place, and printed spe_ps = 2075 ps against EARLY's threshold at -2.589 ns, in 177 CPU s.

## Runs

CI's fault run at tt, ss and ff, then the pump bench standalone at ss and ff on a copy with the patch applied and the longer walk. `signoff sim signoff/pll.toml chargepump --corner C` at tt, ss and ff on a copy of the worktree with the patch applied and in the worktree without it, and `benches/pll_bench.py pump --corner ss` on the patched copy (schematic).
