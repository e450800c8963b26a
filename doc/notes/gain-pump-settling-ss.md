# Pump gain at ss read from an unsettled pump

## What failed

After the PFD's linear mode and the pump's LIN units were added, the gain bench at ss read a pump gain of 691 and 695 µA at the two ends of the window, against about 300 µA, so bw_mhz came out at 2.15 MHz and pm_deg at 44.1°. The same bench read 0.91 MHz and 62.0° at tt and 0.91 MHz and 61.9° at ff.

## Cause

The bench measured the charge of one cycle at each of four REF-to-DIV offsets after a single settling cycle. At ss the pump starts from an operating point with 242 µA flowing into CP, dumps 447 fC in the first cycle, and takes about 80 ns to recover. A run of sixteen cycles at zero offset gave -127, -66, -31, -8, +10, +20, +26 and +28 fC in cycles 1 to 8, then fell by about 2 fC a cycle. The four measured cycles sat on that recovery, which added about 45 fC a cycle to a slope of 30 fC a cycle. At tt and ff the start is quiet, so they were not affected.

## Fix

The pump transient now runs six cycles at zero offset and then the four offsets out and back (a palindrome of eight cycles). The first cycles cover the recovery, and the palindrome takes a linear drift out of the fitted slope.

## Operating point

The palindrome did not take the whole recovery out. With the pump deck at ss and 24 settling cycles instead of 6, the charge at zero offset still fell by about 1 fC a cycle (+3 fC in cycle 24), and the slope read 248.8 µA against the bench's 274.1 µA at the low end of the window, and 250.4 µA against 283.9 µA at the high end. The recovery came from the operating point, which the Sparse solver found with UP on. With KLU the first cycle carries 2 fC and every later one -0.37 fC, and the slope reads 250.75 µA after 24 cycles (250.60 µA at the high end). With UP and DN held low for the operating point, KLU reads 250.76 µA after 2 cycles, while Sparse still dumps 604 fC in the first cycle but recovers within one (251.9 µA after 2 cycles).

The pump deck now uses KLU and holds UP and DN low (`.ic`) for its operating point, and it runs two settling cycles before the palindrome. At ss the pump gain reads 250.8 and 250.6 µA at the two ends of the window, bw_mhz 0.869 and pm_deg 60.0. At tt and ff the gains move by less than 0.02 %. The runs are listed in the note on the CPU time of the oscillator, gain and divider benches.

## Run

`benches/pll_bench.py gain` at tt, ss and ff before the change, and a deck of sixteen zero-offset cycles at ss built from the bench's own pump deck, schematic. The figures after the change are those of the gain bench in the README. The operating point was found with the pump deck at ss at 2, 6 and 24 settling cycles, with Sparse and KLU, with and without UP and DN held low.
