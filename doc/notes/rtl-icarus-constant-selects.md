# Icarus warnings on the stage logic

## What failed

The first version of the new stage logic, written in always_comb blocks, compiled in Icarus with sixteen warnings "sorry: constant selects in always_* processes are not fully supported", one for each stage. The RTL tests refuse a compile with warnings.

## Cause

Icarus 13 makes an always_comb block sensitive to the whole vector when the block reads one bit of it by a constant select (here `reference[0]`). The simulation stays correct, but the warning is printed.

## Fix

The stage's combinational logic is written as continuous assignments, as it was before.

## Run

`iverilog -g2012 -Wall` on rtl/reset_sync.sv and rtl/requant2.sv, before and after the change.
