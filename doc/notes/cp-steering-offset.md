# Charge-pump offset from unequal steering paths

## What failed

In the first cut the HOLD switches (MHU, MHD) sat only in the paths to CP, and each cascode was an array of separate unit devices at L = 0.5 um (160 for the up side, 32 for the down side). With UP and DN both 250 ps wide, the pump put -11.1 fC a cycle into the filter, which is 39 ps of static phase error at 300 uA. The trim moves the up current by only 10 % over a 250 ps overlap, which is 7.5 fC, so about 12 ps would have remained after trim.

## Cause

Each cascode drain (x_up, x_dn) sits one or two switch drops away from the node it is steered to. The path to CP had two switches in series and the path to the dummy node had one, so at every edge the x nodes moved by the drop across a HOLD switch and exchanged that charge with CP. The unfolded cascodes made the x nodes larger than they need to be, which scaled the error up.

## Fix

MRU and MRD, always-on copies of MHU and MHD, now sit in the dummy paths, so both paths drop the same voltage. The cascodes are single folded devices at L = 0.25 um (MUPC 240 um in 16 fingers, MDNC 48 um in 4), and the PMOS steering switches went from 60 to 30 um. The charge at zero width is now -0.37 fC (1.2 ps). With the folded cascodes and smaller switches but without MRU and MRD it was -5.5 fC (18.7 ps).

Across the window the zero-width charge still moves from +1.2 fC at CP = 0.45 V to -2.4 fC at 1.25 V, because the dummy buffer tracks CP only within about 25 mV at the window edges. That stays inside the trim range.

## Runs

The charge-pump testbench, switching case at S = 4 and T = 16 with CP preset to VMID, at tt on the schematic, for the first cut, for the folded cascodes alone and for the final block. The window-edge figures come from the same testbench with CP preset to 0.45 V and 1.25 V.

## Later

The HOLD switches and their copies in the dummy paths have since been removed: HOLD now acts inside the make-before-break drives of the steering pairs (see the note on steering that broke before it made).
