# Fractional spurs from the pump's bend

## What failed

The specification allows at most −45 dBc for the worst in-band fractional spur over 64 words. The model bench reads −23.3 dBc at tt, with the worst post-trim pump curve of ten mismatch samples (sample 10), at 2400.7004 MHz, whose spur falls at 700 kHz. The curve without mismatch reads −23.2 dBc.

| Words | Count | Spur at tt (dBc) |
|---|---|---|
| within 1 MHz of 2.40 GHz | 16 | −25.2 to −23.3 |
| within 400 kHz of 2.35 and 2.45 GHz | 12 | −42.0 to −39.2 |
| within 300 kHz of 2.3667 and 2.4333 GHz | 8 | −46.5 to −45.3 |
| the other 28 | 28 | −61.4 to −47.2 |

## Cause

The first-cut pump's charge-versus-phase curve after trim bends at zero. Its slope is 270 µA for DN-leading offsets, 300 µA for REF-leading ones and 330 to 380 µA within 100 ps of zero (the curve without mismatch), so it departs from its least-squares line by 22 to 46 ps over ±1 ns across the eleven curves, against the 5 ps that the architecture budgets (design review F3 and F12). The requantizer moves each DIV edge by T_vco·t[n], which spans about ±1 ns, so the bend acts on t[n] and its powers and folds SR2's noise into tones. Near a multiple of the reference the spur itself falls in band, and near half or a third of it its second or third harmonic does.

## Fix

Not made here. It touches the PFD and the loop and is left open. Two routes are in view:

- A straighter pump: make-before-break steering and an amplifier of higher gain, so the curve meets the drawn pump's own row of 5 ps.
- Lock at a phase offset beyond the span of T_vco·t[n], as in the charge pump linearization of the reference (Familier and Galton, "Second and Third-Order Successive Requantizers for Spurious Tone Reduction in Low-Noise Fractional-N PLLs", section "Charge Pump Linearization"), so that the pump works on one straight branch of its curve whatever its mismatch.

The model run with the tt curve replaced by its own least-squares line reads −50.0 dBc over the 32 most sensitive words, limited by the quantization floor near 1 MHz rather than by a line. That is the most either route can give at this loop.

## Runs

`benches/pll_bench.py model --corner tt`, standalone, on the schematics of this branch (cpu_s 3253). The straight-line comparison is a model run outside CI with the same tt parameters.
