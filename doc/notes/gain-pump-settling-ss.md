# Pump gain at ss read from an unsettled pump

## What failed

After the PFD's linear mode and the pump's LIN units were added, the gain bench at ss read a pump gain of 691 and 695 µA at the two ends of the window, against about 300 µA, so bw_mhz came out at 2.15 MHz and pm_deg at 44.1°. The same bench read 0.91 MHz and 62.0° at tt and 0.91 MHz and 61.9° at ff.

## Cause

The bench measured the charge of one cycle at each of four REF-to-DIV offsets after a single settling cycle. At ss the pump starts from an operating point with 242 µA flowing into CP, dumps 447 fC in the first cycle, and takes about 80 ns to recover. A run of sixteen cycles at zero offset gave -127, -66, -31, -8, +10, +20, +26 and +28 fC in cycles 1 to 8, then fell by about 2 fC a cycle. The four measured cycles sat on that recovery, which added about 45 fC a cycle to a slope of 30 fC a cycle. At tt and ff the start is quiet, so they were not affected.

## Fix

The pump transient now runs six cycles at zero offset and then the four offsets out and back (a palindrome of eight cycles). The first cycles cover the recovery, and the palindrome takes a linear drift out of the fitted slope.

## Run

`benches/pll_bench.py gain` at tt, ss and ff before the change, and a deck of sixteen zero-offset cycles at ss built from the bench's own pump deck, schematic. The figures after the change are those of the gain bench in the README.
