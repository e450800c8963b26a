# Output buffer at ss, -40 °C

## What failed

At the crossed corner ss_cold (ss, 1.71 V, -40 °C) the output buffer bench read 55 mVpp at 2.46 GHz, against 600 mVpp at the least, and the buffer drew 0.48 mA instead of about 5 mA. At ss (100 °C) it reads 1177 mVpp.

## Cause

The bias block has a second operating point at ss_cold. Its start-up device XMS3 stays on (SX at 1.67 V, VN and VP both near 0.59 V), the core runs at under 1 uA, and IB_BUF delivers 4.4 uA instead of 50 uA. The operating point of the buffer bench lands there. The divider bench at the same corner lands on the right point (SX at 0.05 V, VN 0.71 V, VP 0.455 V), so which point a deck finds depends on the path of ngspice's operating-point search. An operating-point run of the bias block alone, with diode loads on IB_BUF and IB_DIV, also lands on the wrong point, and so does the buffer deck when the search is forced to source stepping, which raises the supplies slowly from zero as a slow power-up would. In the divider deck source stepping alone does not converge.

With `.nodeset` on the three bias nodes, which steers the operating point to the right state, the same deck swings 831 mVpp at a duty of 50.0 % and draws 3.8 mA. The buffer itself therefore holds the swing at ss_cold, and the failure lies in the bias block's start-up.

## Fix

None in the buffer. The bias block must have no second stable state at ss and -40 °C. The wrong state holds VN at 0.59 V, below the threshold of XMS2 at cold, so SX never falls. A lower-threshold XMS2 is one candidate, not tried here. The case stays on the open list until the bias block is mended. The bench keeps no `.nodeset`, because that would hide the same fault in the chip.

## Runs

`benches/pll_bench.py outbuf --corner ss_cold` and `divider --corner ss_cold`, standalone, an operating-point run of the bias block with diode loads at every corner, the same run and both decks with source stepping alone (`gminsteps=0 noopiter`), and the buffer deck with the `.nodeset` above. All figures come from the schematic.
