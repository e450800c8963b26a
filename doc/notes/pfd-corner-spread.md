# PFD reset overlap and window threshold over corners

## What failed

The reset overlap and the PWIN threshold are set by plain gate delays, and both leave their tt targets at the corners.

| Corner | Reset overlap at dt = 0 | PWIN threshold, REF leading | PWIN threshold, DIV leading |
|---|---|---|---|
| tt | 262 ps | 1.51 ns | 1.54 ns |
| ss | 336 ps | 2.17 ns | 2.20 ns |
| ff | 201 ps | 1.07 ns | 1.10 ns |

The overlap exceeds 300 ps at ss. PWIN stays low at a 1.6 ns offset at ss and is already set at 1.4 ns at ff.

## Cause

The reset path is five short-channel gates, whose delay moves by a factor of 1.67 from ff to ss. No single sizing keeps that inside 200 to 300 ps, which allows only a factor of 1.5. The window chain uses 1.15 um channels, which slow more than the short-channel gates with heat and low supply (a factor of 2.0 from ff to ss).

## Fix

None in this cut. The overlap is centred so that ss and ff miss by similar margins, and the pump only needs both switches fully on during it. The lock detector needs PWIN to stay low over the phase spread of a locked loop, where the requantizer moves DIV by about one VCO period (415 ps), and to rise well before half a reference period. The range of 1.07 to 2.2 ns meets both. If a tighter window is needed, a current-starved chain fed from the bias block would hold it, at the cost of a bias input on the block.

## Runs

pfd_sweep.py in mode all at tt, ss and ff, with the window search widened to 0.5 to 2.5 ns at ss. All figures come from the schematic.
