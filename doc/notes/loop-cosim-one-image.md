# One Icarus image a run

## What failed

The first behavioural loop ran the divider model and the requantizer as two d_cosim instances, each with its own Icarus image. ngspice stopped at the first time step with "This VVP simulation has already run and can not be reused".

## Cause

ngspice's Icarus link loads libvvp once a process, so a second image cannot start.

## Fix

The model run compiles the requantizer's wrapper and the divider model into one top (benches/behavioural/loop_logic_model.sv) behind one d_cosim instance. The transistor runs have only the requantizer in Icarus.

## Run

The first behavioural loop deck at tt, before and after the change.
