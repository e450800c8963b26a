# Delay resistors extracted as generic poly

## What failed

The first LVS of the drawn PFD found three res_generic_po in the layout where the schematic has three res_high_po, and left the delay cells' top and ramp nets unmatched.

## Cause

The script ran Magic's full DRC before it wrote the GDS. Loading the DRC style also loads that style's own CIF output rules, which have no RPM layer, so the resistors went out as bare poly with their implant but without the high-resistance marker. Read back, they are generic poly resistors.

## Fix

The script writes the GDS first and runs the DRC after it. The resistors now extract as res_high_po and LVS matches.

## Runs

`signoff extract signoff/pfd.toml pfd` before and after the change, and a read-back of the resistor cell alone, whose GDS did carry layer 86/20 when no DRC style had been loaded.
