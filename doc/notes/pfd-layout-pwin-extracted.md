# PWIN on the extracted PFD

## What failed

The pump bench at tt, run on the extracted PFD with every other block as its schematic, stopped with "PWIN does not change over the REF-leading offsets". PWIN stayed low in every tri-state cycle up to 2.62 ns of REF lead, where the schematic sets it from 1.58 ns. The same run put the linear-mode null at -2.20 ns, against -1.80 ns on the schematic, so the delay D is also about 0.8 ns longer on the extraction.

On the extraction of commit 1d696f7, whose bottom row sits where the first three-row layout had it, the tri-state sweep passes: PWIN is clear at 1.81 ns of REF lead and 1.79 ns of DIV lead and set at 2.17 and 2.20 ns. The bench then stops with "PWIN does not change over the DIV-leading offsets" in the linear mode. There PWIN is set from 2.0 ns on the REF side of the settled offset, but never on the DIV side over 2 to 6 ns from it, where the schematic sets it from 2.74 ns.

## Cause

The window flop is clocked by rstw, which a minimum inverter on clrbd drove over 17.9 fF of wiring to the bottom row. When DIV leads by more than D in the linear mode, divd is already high as REF arrives, so UF is reset as soon as it sets. uq is then a runt (1.44 V at tt), and so are the DF reset that it starts and the low pulse of clrbd (0.37 ns). rstw peaked at 1.36 to 1.40 V in those cycles, and the window flop never took late, although late had risen up to 2.1 ns earlier. On the REF side and in the tri-state mode the reset pulses are full, and rstw reached 1.66 V, which was just enough.

D was long for a second reason. Each delay cell took 2.15 ns at tt on the extraction against 1.70 ns on the schematic without wiring, because the ramp nodes carry 7.6 to 12.1 fF of wiring beside the 46 fF capacitor and the resistors' ends add their own. The window NAND, a minimum gate on 12.5 fF of anyq wiring, took 0.32 ns to raise anyq against 0.13 ns on the schematic, and moved every PWIN threshold out by the difference.

## Fix

| Change | Before | After |
|---|---|---|
| rstw inverter (XWC) and its dummy on clrbu (XWCD) | 0.42/0.84 um | 1.26/2.52 um |
| delay resistors | two 18 um segments | two 15 um segments in the window delay, 12.6 and 17.4 um in the halves of D (see the note on EARLY's threshold on the extracted PFD), since lengthened for wider ramp comparators (see the note on the trim range of the mismatch samples) |
| window NAND (XWA) pull-ups | 0.84 um | 2.52 um |
| dummy of XWA on sd2 and su2 (XWAD) | none | a minimum NAND |

rstw now reaches 1.80 V at tt in the runt cycles. The dummy NAND keeps su2 and sd2 as loaded as su1 and sd1. It brings sd2 to the middle of the loop row, so that DN now runs 9 to 11 ps longer than UP in the pfd bench, where UP had run 10 to 21 ps longer with the larger XWA alone.

## Figures

The pump bench on the extraction now finds every threshold. The table sets its figures beside those of the last CI run that held the former PFD schematic with its estimated wire loads (commit b52047b). D is the UP width of the first cycle after the switch to the linear mode, with REF on DIV (step_up_ns).

| Figure | tt, former | tt, extracted | ss, former | ss, extracted | ff, former | ff, extracted |
|---|---|---|---|---|---|---|
| PWIN threshold, REF side, LIN low | 1.55 ns | 1.62 ns | 2.40 ns | 2.41 ns | 1.20 ns | 1.21 ns |
| PWIN threshold, DIV side, LIN low | 1.66 ns | 1.59 ns | 2.34 ns | 2.34 ns | 0.83 ns | 1.24 ns |
| PWIN threshold, REF side, LIN high | 3.30 ns | 3.26 ns | 4.82 ns | 4.75 ns | 2.77 ns | 2.27 ns |
| PWIN threshold, DIV side, LIN high | 3.22 ns | 3.25 ns | 4.75 ns | 4.74 ns | 2.30 ns | 2.25 ns |
| D | 3.83 ns | 3.91 ns | 5.13 ns | 5.34 ns | 2.71 ns | 2.75 ns |
| settled offset | -1.857 ns | -1.874 ns | -2.580 ns | -2.566 ns | -1.309 ns | -1.355 ns |
| EARLY's threshold | -1.855 ns | -1.874 ns | -2.589 ns | -2.574 ns | -1.305 ns | -1.351 ns |
| UP and DN in lock | 1.95, 2.15 ns | 2.01, 2.16 ns | 2.70, 2.96 ns | 2.76, 2.93 ns | 1.40, 1.54 ns | 1.44, 1.57 ns |
| trim code | 14 | 15 | 16 | 16 | 10 | 16 |

The LIN-high thresholds are now symmetric at ff as well, where the former schematic's DIV side lay 0.47 ns inside its REF side.

## Runs

The cause was found with a short transient of the pump bench's lock deck (CP held, LIN high, three cycles at the settled offset, then twelve cycles on each side at 0.5 ns steps) on the extraction and on the schematic at tt and ss, with the PFD's inner nets saved. That deck is outside the project. The extracted figures come from `signoff sim signoff/pll.toml pump --samples 0` on the PFD's extraction and the drawn pump's merged extraction, at commit 967d380 for tt and ff and at commit 78a2d2d for ss, whose bench takes the charge over a later window (see the note on the pump bench's window on the extracted PFD). At ss the run before that change ended at the same code 16 and settled 1.5 ps from it.
