# P edge flipping the CML state master

## What failed

The multi-modulus divider miscounted at 1.9 GHz, tt: 17 of 66 periods in the random word sequence were one input cycle long, and every one of them had P0 high. Cell 1 held its output high for a third cycle in those periods. At 2.41 GHz and 2.9 GHz the same sequence gave no miscount.

## Cause

P0 reaches cell 1 from the hold register with a CMOS edge of about 50 ps, and it drives the gate of the 12 um switch in series with the swallow device. That gate couples into track1, the common source of the master data pair. When the edge lands in the high phase, while the master holds, the kick pulls track1 down and the data pair conducts for a moment. Just after a rising edge the pair input is the new F1 bar, so the master is written with the next state half a cycle early and the slave passes it on. The hold register loads at a fixed number of cycles after an output edge, so whether the edge lands in the hold phase depends on the input frequency and the corner.

## Fix

P now reaches the switch through 20 kOhm of res_high_po inside div23_cml, which with the switch gate gives a time constant of about 0.4 ns. The edge is more than ten times slower, so the current coupled into track1 is that much smaller and the master rides it out. The hold register loads 7 input cycles (2.4 ns at 2.9 GHz) before cell 1 uses P0, so the slower edge costs no timing margin. Note that a fast CMOS edge on any gate tied to a CML track node can do the same.

## Runs

The divider's first block deck (since folded into the divider bench), with 64 random words at 1.9 GHz at tt, before and after the change, and a 110 ns run of the same case with the cell 1 internal nodes saved. All figures come from the schematic.
