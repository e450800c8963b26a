# Pump bench curve in the linear mode

## What failed

The first linear-mode curves, taken like the tri-state ones with the pump into the loop filter and the cycles in the curve order, scattered about their least-squares line by up to 1.45 fC at tt in a run at reltol 1e-5 and a 10 ps step, and by up to 5 fC at the bench's own settings (reltol 1e-4, 200 ps). Their slope was 273 µA against 302 µA with CP held, although both modes put Icp through the pump. The trim search also misjudged the null of a code by up to 40 ps when it read it from the first cycle after the code changed.

## Cause

Three effects, each seen in the cycle records:

- In the linear mode CP dips by about 130 mV during DN and recovers during UP, and it is still relaxing through R1 and C2 (12 ns) when the charge window closes. Part of each cycle's charge then sits on the pump's own output capacitance, and part of the cycle before it arrives in the window. A cycle's reading moves with its neighbours' offsets, which the curve order alternates.
- The trim units switch at their drains, so a code change kicks the slow reference loop on vg_up. The null of code 0, estimated from each cycle after the change, moved from -1736 to -1764 ps over 70 ns at tt.
- At a 200 ps largest step the simulator's error moves single points by up to 0.5 fC even with CP held, and at reltol 3e-4 by 0.4 fC. Device bypass broke the run (slope 126 µA).

## Fix

The trim search still runs into the loop filter, where the loop really settles, but it reads each null from two cycles, the second placed at the first one's estimate, and reads the final code's null only after four more cycles at that code. Its decisions come from EARLY's threshold, bracketed to 2 ps, and from the nulls of codes 16 and 0, because the nulls of the codes lie on a line (every trim bit is a binary copy of one unit). The null of code 14 at tt lies 2.5 ps from that line.

The curve is then taken at the final code with CP held at the lock level by the bench, so no cycle depends on its neighbours. The hold is a source behind a resistor that the session closes before it starts a fresh transient, so the operating point puts the dummy node at CP. Closing it in the running loop instead stepped CP, and the first points of the curve at ss read up to 9 ps low after one cycle of hold and 5.5 ps low after three, while the dummy amplifier followed. The lock runs keep their largest step at 50 ps. A held curve at tt then agrees with one at reltol 1e-5 and 20 ps within 0.08 fC about a common offset of 0.18 fC, and runs 1.5 times faster than at 200 ps, which rejects more steps. The loop filter's effect on the null is printed as filter_null_shift_ps: the ripple run puts the filter back at the settled offset and reads -0.5 ps at tt.

The bench's CPU time, by step and cycle, is given in the note on the pump bench's CPU time.

## Runs

Seven-cycle curves at tt with the pump bench's lock deck and CP held, at reltol 1e-5 and 20 ps, 1e-4 at 200 and 50 ps, 3e-4 at 50 ps, 1e-3 at 200 ps, and 1e-4 with device bypass, and the same deck into the filter at 1e-4 and 200 ps. Twelve-cycle curves into the filter at reltol 1e-4 and 20 ps, 3e-4 and 10 ps, and 1e-5 and 10 ps. The cycle records of the pump bench's own lock runs at tt. All from the schematic.
