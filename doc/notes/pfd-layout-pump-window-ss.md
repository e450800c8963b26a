# Pump bench window on the extracted PFD at ss

## What failed

With the PFD's extraction in the loop's configuration, the pump bench at ss read a post-trim curve (CP held at VMID) that departed 89.4 ps from its line. Its slope was 253 µA about the settled offset but fell to about 120 µA at both ends of the ±1 ns span, and the curve's own least-squares slope was 184.3 µA. At tt and ff the curves stayed straight (1.01 and 3.59 ps).

## Cause

Each cycle's charge is taken over a period that ended 4.6 ns after the middle of its REF edge. At ss the extracted PFD raises UP 1.08 ns after REF, and D is 5.34 ns, so at the curve's positive end UP falls 4.84 ns after REF, and the pump's current follows UP down about 0.5 ns later. The tail beyond the window, up to 84 fC at +1 ns, was counted in the next cycle, which the curve's order makes a cycle at the other end. The curve was therefore pulled in at both ends. With the former schematic, UP fell about 0.5 ns earlier at the same offset. The 31.3 ps departure recorded at ss with the drawn pump and the former PFD had the same cause (see the note on the held curve's window with the drawn pump at ss).

| Offset from the settled one | UP falls after REF | Charge after 4.6 ns | Charge after 5.4 ns |
|---|---|---|---|
| +400 ps | 4.24 ns | 11.1 fC | 0.02 fC |
| +600 ps | 4.44 ns | 32.4 fC | 0.02 fC |
| +800 ps | 4.64 ns | 57.4 fC | 0.01 fC |
| +1000 ps | 4.84 ns | 83.9 fC | 0.15 fC |

## Fix

The lock runs take their charge over a period that ends 5.5 ns after REF, still before the stop at 5.6 ns, where EARLY and PWIN are read and a new trim code is set. The charge pump's own bench and the search for pulses keep the former window. At ss the curve now departs 1.33 ps from its line with a slope of 254.4 µA, against 1.49 ps and 254.8 µA for the former PFD's schematic, and the model bench's curve departs 2.0 ps.

## Runs

`signoff sim signoff/pll.toml pump --corner ss --samples 0` at commit 967d380 (before) and 78a2d2d (after), and `signoff sim signoff/pll.toml model --corner ss` at commit 78a2d2d. The pulse ends and tails come from a held curve at code 16 in a short run of the bench's own lock deck, outside the project.
