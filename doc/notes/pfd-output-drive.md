# PFD outputs under the new pump inputs

## What failed

With the make-before-break pump as load, the PFD's outputs were slow and unequal at zero offset at tt: 10-90 % edges of 86 to 190 ps, DN rising 13 ps after UP, and -4.3 fC of charge a cycle, where the same pump driven by ideal 40 ps pulses gave -1.3 fC.

## Cause

The pump's inputs now drive the first gates of its steering drives, 10 to 14 um of gate each, about twice the 10 fF that the output stages were sized for. The four inputs also differ, so each output slowed by its own amount.

## Fix

The output drivers are 2.52/5.04 um, their first inverter and pass gate twice their former size and the cross-coupled keepers 0.84 um. The edges are now 44 to 80 ps, UP and DN rise within 0.4 ps of each other, and the charge at zero offset is -1.8 fC. The rest of the difference from ideal drive comes from the complements: UPB and DNB come through the pass gate and are slower than UP and DN, and the pump turns the up pair on from UPB and the down pair off from DNB. The pump's drive is sized so that the loop settles within 1.5 ps of zero at T = 16 with the PFD's own edges (see the pump bench's trim search).

## Runs

The pump bench's lock deck at tt, three cycles at zero offset, with UP, UPB, DN and DNB saved, before and after the change (schematic).
