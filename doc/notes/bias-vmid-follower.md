# VMID follower headroom

## What failed

A push-pull VMID follower of standard-threshold devices does not fit between the rails at 1.71 V. With its source at VMID and its body at VSS, an nfet_01v8 needs about 0.78 V of gate drive at 4 uA, which places its gate near 1.6 V and leaves about 0.1 V at 1.71 V for the PMOS current source that feeds it. A pfet_01v8 needs 1.16 to 1.19 V of source-gate voltage at 10 uA, so a PMOS follower at VMID would need its gate below VSS.

## Cause

The body effect of the NMOS follower and the high threshold of pfet_01v8 together take more than the supply allows once VMID sits at mid-rail.

## Fix

Both followers and their replica diodes are LVT devices. Each PMOS sits in its own well tied to its source (VMID for the output device, VREF for the replica), so it has no body effect. The NMOS gate (VA) now sits at 1.42 to 1.55 V and the PMOS gate (VC) at 0.35 to 0.38 V, which leaves the 5 uA source at least 0.29 V and the sink at least 0.35 V at every corner.

A later sizing with a 10:1 output and a 1 um PMOS follower gave an output resistance of about 620 Ohm at ss, too close to the 700 Ohm limit. The PMOS follower now uses L = 0.5 um and a 12:1 ratio, which gives 442 Ohm at ss.

## Runs

The headroom figures come from an operating-point check of single diode-connected devices (the nfet_01v8 figure at tt, ss and ff, the pfet_01v8 figure at tt), and VA and VC from an operating point of the finished block at the same corners (schematic). The 620 Ohm figure is the inverse of the follower transconductances at the ss operating point of the earlier sizing, and 442 Ohm is the bias testbench's AC figure at ss (schematic).
