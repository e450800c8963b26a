# VTUNE means wander in a locked loop

## What failed

The first lock measurement compared the means of VTUNE over the last two blocks of 20 reference cycles and asked for a change under 2 mV. A 5.5 us run at tt with behavioural stand-ins for every block (an early bring-up deck, since replaced) had its corrected REF-to-DIV offset within 12 ps of its mean, yet the last two 20-cycle means of VTUNE differed by 2.7 mV, so it read unlocked. The ten 20-cycle means of its last 2 us wandered over 4 mV with no trend.

## Cause

The requantizer's quantization charge, not settling. Each cycle the pump delivers up to about 250 fC in proportion to T_vco·t[n], and the filter's R1 and C2 turn a 20-cycle sum of that charge into a few millivolts at VTUNE. The same run with a constant modulus of 24 in place of the requantizer held its 20-cycle means within 0.4 mV.

## Fix

VTUNE is still taken as 20-cycle means, but over the last 100 reference cycles, and the step is the change from one mean to the next of a straight line fitted through the five means. A loop that is still moving shows a trend, and quantization wander does not. The 2 mV limit is unchanged. The tests hold a record whose means alternate by 6 mV with no trend (locked) and one that ramps 3 mV a window (unlocked).

## Run

The bring-up deck at tt before and after the change, and the same deck with a constant modulus as the control.
