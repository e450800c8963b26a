# EARLY's threshold on the extracted PFD

## What failed

With the window flop's clock and the delay resistors mended (see the note on PWIN on the extracted PFD) and two matched halves of 2 x 15 um, the pump bench at tt on the extraction found the null of trim code 16 at -1875.3 ps and EARLY's threshold at -2094.3 ps. The trim search then set every bit and ended at code 31, the end of its range, with the null of code 31 still about 96 ps from the threshold.

## Cause

In the linear mode the arbiter compares uq with hq, the output of HF, which divh clocks. EARLY's threshold therefore sits where DIV leads REF by AF's delay, the first half of D and HF's delay from divh to hq, less UF's delay from refi to uq. The null sits near half of AF's delay and the whole of D, less half of UF's. With matched halves the threshold lies beyond the null by about HF's delay less half the difference between UF's and AF's. On the extraction divh carries 22.1 fF of wiring and hq 13.8 fF, and at ss HF took 0.45 ns from divh to hq, UF 0.57 ns and AF 0.42 ns, so that excess grew to 219 ps at tt. The twelve up units that switch in with LIN cover about 75 ps of such a gap, as they did for the former schematic.

## Fix

The first half of D is shorter and the second longer by the same amount, so D and the window delay stay as they were. The halves were 2 x 12.6 um and 2 x 17.4 um of res_high_po, and the window delay kept 2 x 15 um. With the wider ramp comparators and arbiter selectors of the note on the trim range of the mismatch samples, they are now 2 x 12.95, 2 x 18.45 and 2 x 15.7 um. Each micrometre of segment moved from the first half to the second moves the threshold by about 90 ps at tt.

| Corner | Null of code 16 | EARLY's threshold | Gap in codes |
|---|---|---|---|
| tt, halves 2 x 15 um | -1875.3 ps | -2094.3 ps | about 27 |
| tt, 2 x 13 and 2 x 17 um | -1875.5 ps | -1910.8 ps | 4.3 |
| ss, 2 x 13 and 2 x 17 um | -2564.7 ps | -2624.7 ps | about 7 |
| ff, 2 x 12.6 and 2 x 17.4 um | -1352.5 ps | -1348.0 ps | 0.5 |
| tt, 2 x 12.6 and 2 x 17.4 um | -1875.5 ps | -1873.9 ps | 0.2 |

The threshold does not follow the passives exactly, because HF's delay is a gate delay. The shift of the first half grows with the RC product at ss, which cancels part of the larger gap there.

## Runs

The first row comes from `signoff sim signoff/pll.toml pump --corner tt --samples 0` at commit 44f92d7, which was stopped after its trim search, and the last from the same command at commit 967d380. The rows between come from a short run of the pump bench's own walk to the null and threshold search (outside the project) on the extraction with the drawn pump's merged extraction, and the stage delays from the transient of the note on PWIN on the extracted PFD.
