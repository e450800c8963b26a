# AF not cleared by the short reset pulse

## What failed

Once the reset took the flops' outputs down directly, the pump bench at tt (standalone, schematic) showed one cycle in the linear mode where UP lasted 0.13 ns and ended with DN, as in the tri-state mode. It came in the fourth cycle after the switch to the linear mode, right after a cycle with DIV 0.9 ns ahead of REF. PWIN rose in those cycles (switch_pwin = 1, against 0 in the last CI run), and the linear-mode PWIN threshold on the DIV side fell from 3.22 to 2.69 ns.

## Cause

In the linear mode UF is reset by uq and divd, the output of AF after the delay D, and AF is cleared through clrba, the output of a minimum NOR on rstu. rstu now lasts only three gate delays, because it falls again as soon as uq does. In a short deck (tt, 50 Ohm sources, 25 fF loads) clrba reached only 0.23 V in that pulse, so AF could stay set and divd high into the next cycle, where it reset UP at once.

## Fix

The NOR that drives clrba (XCA) has 2.52 um pull-downs, and its dummy on rstd (XCAD) follows. In the same deck clrba now reaches 0 V, and the pump bench no longer cuts UP short after the switch. The DIV-side threshold in the linear mode stays 0.48 ns lower than in the last CI run. The schematic now has a faster reset loop and no wire loads, and no run here has separated which of them moves it.

| Figure, pump bench at tt | Last CI run | Before the fix | After the fix |
|---|---|---|---|
| switch_pwin | 0 | 1 | 0 |
| pwin_div_linear_ns | 3.22 | 2.69 | 2.74 |

## Runs

`benches/pll_bench.py pump --corner tt` standalone on the schematic at commit 2b94b35 (before) and f7bbad5 (after). The clrba levels come from a short transient deck outside the project, which drove REF and DIV from 50 Ohm with 25 fF on each output and put DIV on REF, 0.83 ns after it, 0.83 ns before it and on it again in the linear mode.
