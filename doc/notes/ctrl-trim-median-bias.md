# Trim lands on the median, not the null

## What failed

The trim searches T[4:0] on the majority of EARLY over each 4096-cycle decision. Closed around the loop model with the RTL requantizer, it can end far from the code at which the pump is balanced. The two columns are the first requantizer and the one with a constant reset, whose t[n] starts from another potential:

| Word | Pump | Null | T found, first | T found, constant reset |
|---|---|---|---|---|
| 2.40 GHz (FRAC 0) | matched | 16 | 0 | 31 |
| 2.45 GHz (FRAC 32768) | matched | 16 | 0 | 0 |
| 2.41 GHz (FRAC 6554) | matched | 16 | 17 | 14 |
| 2.41 GHz (FRAC 6554) | up current short by 3 % of the overlap charge | 20.15 and 19.13 (EARLY at one half, model alone) | 17 | 20 |

The last row is the control bench's R8 case, which asks for T within 2 codes of the null at every REFCK delay from 0.2 to 0.6 ns. The delay made no difference, so R8's sampling hazard is gone. It failed with the first requantizer and passes with the second, by the luck of the sequence. R4's pass conditions (T frozen, no line near 195 kHz) hold in every row.

## Cause

EARLY tells the sign of each REF-to-DIV offset, so its majority finds the median offset. The loop, through the pump, sets the mean. Each offset carries T_vco·t[n], and t[n] of SR2 is neither symmetric nor zero-mean: its mean is the requantizer's potential at the start of the run, an arbitrary constant. At FRAC 0 the offsets of a balanced pump cluster between -64 and -42 ps in half of the cycles, with most of the rest near +360 or -480 ps, so their mean is zero while EARLY reads 0.25 at every code, and the search walks down to 0. At FRAC 6554 the offsets spread more evenly, but the fraction of EARLY over 3584 counted cycles still moves by ±0.015 from one decision to the next (the loop's own in-band wander), against 0.0035 a code, which leaves the last three decisions to chance.

## Fix

Not fixed. A fix must estimate the mean offset, or take the requantizer's known t[n] out of each sample, and it changes the architecture's trim, so it goes to review first. The static phase error row is measured by the pump bench, not here, and does not see this.

## Run

`benches/control_bench.py` cases r4_trim_240, r4_trim_241, r4_trim_245 and r8_trim_null with the nominal loop model (model only, no transistors), and the model driven alone by the Python requantizer over 40000 cycles at each code for the null.
