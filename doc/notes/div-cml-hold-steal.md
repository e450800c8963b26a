# CML 2/3 cell swallow by stealing the track current

## What failed

One version of the state master made the swallow by a device from the regeneration node (hold1) to the track node (track1), gated by M and switched by P. The idea was to move the track current into the cross-coupled pair for one low phase so that F1 stayed high. With P high the cell settled at a mid level (state differential near 0 V, M stuck high) and never divided.

## Cause

The device conducts in both directions. During the high phase the hold clock device pulls hold1 down, and current then flows from the loads through the data pair into track1 and on through the steal device into hold1. The master therefore tracked in both clock phases whenever M and P were high, and with M fed back from F1 the loop found a stable middle point.

## Fix

The swallow device now sits beside the data pair on the same track node and drains into master_n. It carries current only while the track clock device conducts, so the master holds normally in the high phase. Note that any device joining the track and hold nodes of a CML latch makes the latch transparent in both phases.

## Runs

The single-cell testbench at 2.9 GHz, tt, MODIN tied high and P high. All figures come from the schematic.
