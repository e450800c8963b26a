# PFD offset from the slower REF edge

## What failed

With the pump as load and REF and DIV arriving together, UP minus DN was -2.2 ps at tt, -6.7 ps at ss and +6.7 ps at ff. The trim takes out whatever the offset is, but only by moving the up current away from the down current, and each code of difference bends the charge curve by about 1.8 ps at zero offset. At ff the search ended at T = 10 and the curve after trim departed 10.3 ps from its line.

## Cause

REF arrives with 200 ps edges through 50 Ohm and DIV with about 50 ps edges from the divider's buffer. A gate of moderate size passes a slow edge later than a fast one by an amount that follows its own speed, so the difference moved with the corner. Both inputs driven with identical 200 ps edges gave +0.5 ps at all three corners, and no first-stage threshold between 2.1/4.2 and 6.0/2.1 um narrowed the spread below 10 ps.

## Fix

The first inverter on each input is 10/40 um. It switches within a small part of the slow edge at every corner, and its high threshold sets the centre. UP minus DN at zero offset is now -0.3, -0.2 and +2.8 ps at tt, ss and ff. The inputs now present about 80 fF each, against the 30 fF that the divider's DIV buffer was sized for.

## Runs

The pump bench's lock deck at tt, ss and ff with first stages of 4.2/2.1, 2.1/4.2, 3/3, 6/2.1, 12/6, 24/12, 24/24, 16/32, 10/40 and 8/48 um, and with both inputs driven from 50 Ohm with 200 ps edges (schematic).
