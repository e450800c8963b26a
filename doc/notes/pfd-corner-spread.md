# PFD reset overlap and window threshold over corners

## What failed

The reset overlap and the PWIN threshold are set by plain gate delays, and both leave their tt targets at the corners. In the first cut the overlap was 201 ps at ff, 262 ps at tt and 336 ps at ss, and PWIN rose at 1.07 ns at ff and 2.2 ns at ss. After the output drivers were enlarged for the new pump (see the note on the PFD outputs) the overlap at ss reached 414 ps, above the 400 ps of the drawn PFD's row.

## Cause

The reset path is five short-channel gates, whose delay moves by a factor of 1.6 from ff to ss, and the clear of each flop was the slowest part of it (183 ps at ss). The window chain uses 1.15 um channels, which slow more than the short-channel gates with heat and low supply.

## Fix

The flop's output gate is 3.36/3.36 um, which clears the flop faster, and the reset NOR is two mirrored half stacks (see the note on the late flop). The overlap now stays inside 150 to 400 ps with at least 53 ps to spare at every corner and crossing. The window chain is unchanged. PWIN must stay low over the phase spread of a locked loop (about one VCO period, 415 ps, plus the static error) and rise well before half a reference period, and 1.2 to 2.0 ns meets both with room on either side. A current-starved chain fed from the bias block would narrow the spread, but the bias currents themselves span 72 to 147 uA over the crossings (see the note on the stuck bias state), so it would not narrow it by much.

| Corner | Overlap | PWIN, REF leading | PWIN, DIV leading |
|---|---|---|---|
| tt | 270 ps | 1.60 ns | 1.60 ns |
| ss | 346 ps | 2.00 ns | 2.00 ns |
| ff | 217 ps | 1.20 ns | 1.20 ns |
| ss_cold | 329 ps | 2.01 ns | 2.00 ns |
| ff_hot_low | 274 ps | 1.60 ns | 1.60 ns |
| ss_passives_low | 347 ps | 2.00 ns | 2.00 ns |
| ff_passives_high | 217 ps | 1.20 ns | 1.20 ns |

The overlap is the mean width of UP and DN with REF and DIV rising together and the pump as load. The PWIN figures lie midway between the nearest offsets of the pump bench's grid (0.4 ns apart), so they are good to 0.2 ns.

## Runs

The pump bench (pfd_overlap_ps, pwin_ref_ns, pwin_div_ns) at tt, ss and ff and standalone at the four crossings. The first-cut figures come from the former PFD sweep script. All figures come from the schematic.
