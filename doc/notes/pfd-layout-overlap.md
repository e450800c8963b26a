# Drawn PFD's reset overlap

## What failed

On the first extracted layout, drawn as one row, the reset overlap was 610 ps at tt, 762 ps at ss and 483 ps at ff, against 150 to 400 ps. The schematic of that time without wire loads gave 302, 392 and 238 ps with the same bench, so the wiring roughly doubles the overlap at every corner.

## Cause

The overlap is the time that the reset loop takes to go round once: the flop output rises, the selector pulls su1 (or sd1) low, the NOR raises rstu, the clear inverter pulls clrbu low, n2 rises and the flop output falls. On the extraction these nets carry 12 to 41 fF of wiring each, where the schematic's estimates were 1 to 3 fF. Every terminal of a net reaches the channel on its own stub, each net runs along a metal3 track whose neighbours couple to it over its whole length, and the row is long (218 columns), so nets such as uq and clrbu span 70 to 100 um. Summed over one loop this is about 130 fF, and the overlap at ss grows by about 2.8 ps for each fF of it.

Every stage of the loop takes about twice as long on the extraction, so no single stage is to blame:

| Stage at ss | Schematic | Extracted layout |
|---|---|---|
| uq rises to su1 falls | 90 ps | 194 ps |
| later of su1 and sd1 to rstu rises | 78 ps | 160 ps |
| rstu rises to clrbu falls | 64 ps | 130 ps |
| clrbu falls to n2 rises | 81 ps | 152 ps |
| n2 rises to uq falls | 87 ps | 168 ps |
| uq high | 400 ps | 804 ps |

The schematic has only 8.5 ps of margin at ss without any wiring. At that rate no layout of this reset loop can hold the row at ss, since even a compact one would add several fF to each of the five nets. The row needs a faster reset loop in the schematic as well as a layout with short loop nets.

## Fix

The reset now takes the flop's output down itself. The flop's output gate is q = not(n2 qb + rst), with rst (rstu or rstd, the reset NOR's output) on a pull-down of its own and on a pull-up in series with the two set pull-ups. The loop is three stages (selector, reset NOR, output gate) instead of five, and clrbu and n2 leave it. The clear still resets n2 and qb, and it must do so before rst falls again, or q rises once more. At ff, the tightest corner, n2 crosses half the supply 52 ps before rstu falls on the extraction (39 ps in the schematic without wiring). HF takes the same reset, with a smaller output pull-down to match its light load, so that hq still falls with uq for the arbiter. AF keeps its reset through clrba alone (rst tied low). UP, DN, EARLY, PWIN, REFCK and D are unchanged in function.

The loop is then sized for the wiring of the three-row layout. The selectors' pull-downs are 2.52 um, the NOR's pull-ups 4.2 um a half, and the output gate's reset pull-down 5.04 um. The selectors' pull-ups and the NOR's pull-downs only end the reset, so they stay small, which keeps uq's load down and the release slow against the clear. The clear inverter's pull-down is 3.78 um for the same race. Without its wiring the loop is now too fast for the row (166 ps at ss, 97 ps at ff), so the overlap holds only on the extraction.

| Stage at ss | Schematic | Extracted layout |
|---|---|---|
| uq rises to su1 falls | 97 ps | 171 ps |
| su1 falls to rstu rises | 98 ps | 188 ps |
| rstu rises to uq falls | 47 ps | 86 ps |

## Attempts

Each attempt was extracted and run with the pfd bench at ss. The sizing steps changed circuits/pfd.sp and the script together. The one-row layout was kept as in attempt 4 with the schematic's own sizing until attempt 7 replaced it.

| Attempt | Change | Extracted, ss | Schematic, ss |
|---|---|---|---|
| 1 | first layout: a track for every net including VDD and VSS, 0.28 um stubs, the middle block between the two reset NOR pairs | 855 ps (688 ps at tt) | 392 ps |
| 2 | gates tied to a supply taken to its rail, 0.14 um stubs between pads, the arbiter and window logic moved to the left end so the reset pairs meet at the middle | 817 ps | 392 ps |
| 3 | attempt 2 with the reset path upsized: selectors 2.52/5.04 um, NOR pull-ups 5.04 um, clear inverters 5.04/10.08 um | 702 ps | 363 ps |
| 4 | attempt 3 with metal1 bars between neighbouring strips of one net (85 bars, 111 routed nets instead of 159) and long nets on their own tracks | 661 ps | 363 ps |
| 5 | attempt 4 with the track pitch raised from 0.68 to 1.02 um | 686 ps | 363 ps |
| 6 | attempt 4 with the whole loop upsized: flop X2 2.52/3.78 um and X5 5.04/5.04 um, selectors 3.36/6.72 um, NOR pull-ups 7.56 um, clear inverters 7.56/15.12 um | 612 ps | 326 ps |
| 7 | three rows with the loop in the middle row (clear inverters on the top row), reset on the flop's output gate, first-round sizes | 518 ps | 288 ps (short deck) |
| 8 | attempt 7 with the loop sized for its wiring and the clear inverters next to the flops | 324 ps (253 ps at tt, 195 ps at ff) | 166 ps |

Attempts 1 to 6 kept the five-stage loop on one row of 218 columns. Upsizing helped the extraction more than the schematic, because it drives wiring that the schematic lacks, but even the largest step left the schematic at 326 ps and the extraction at 612 ps. Spreading the tracks cost more in stub length than it saved in coupling. Attempt 7 showed that the three-row floorplan alone did not shorten the loop nets much (uq 27 fF, su1 14 fF, rstu 26 fF), because every terminal carries a fixed share, so the remaining margin had to come from sizing. Attempt 8, with the AF clear NOR and the REF buffers of the notes on the AF clear pulse and on REFCK, is the committed design, and its final figures are in the PFD layout note.

The sizing of attempt 8 was chosen on a short deck (REF and DIV from 50 Ohm, 25 fF on each output) with the extracted wiring of attempt 7 added as lumped capacitors on the loop nets. That deck gave 519 to 533 ps at ss for attempt 7 against 518 ps from the extraction, close enough to rank the choices.

## Runs

`signoff sim signoff/pfd.toml pfd --corner ss` (and tt, ff for the committed layout) on each attempt's extraction, and `benches/bench_pfd.py --corner ss` standalone on the schematic of each sizing, except the schematic figure of attempt 7, which comes from the short deck. The wiring figures are the sums of the extracted capacitances on each net. The stage delays of the five-stage loop are the crossings of half the supply in the fifth cycle of the same bench, run once more on the schematic and on the extraction of `signoff run signoff/pfd.toml` with the loop's inner nets saved. Those of the three-stage loop, and the margin of the clear over the end of the reset, come from the short deck in its third cycle, on circuits/pfd.sp and on the extraction of attempt 8.
