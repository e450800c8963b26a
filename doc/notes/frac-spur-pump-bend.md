# Fractional spurs from the pump curve

## What failed

The specification allows at most −45 dBc for the worst in-band fractional spur over 64 words. The model bench takes, at each corner, the worst post-trim pump curve of ten mismatch samples (design review S3) and reads:

| Corner | Worst spur (dBc) | Word | Spur at | Worst sample | Curve without mismatch (dBc) | Worst curve fitted smooth (dBc) |
|---|---|---|---|---|---|---|
| tt | −38.1 | 2399.0097 MHz (23, 64887) | 990 kHz | 5 | −39.9 | −43.4 |
| ss | −39.5 | 2399.2996 MHz (23, 65077) | 700 kHz | 3 | −41.7 | −46.5 |
| ff | −36.5 | 2399.0097 MHz (23, 64887) | 990 kHz | 5 | −38.9 | −38.6 |

Only the 16 words within 1 MHz of 2.40 GHz miss, where the fractional spur itself falls in band (−41.0 to −38.1 dBc at tt, −39.1 to −36.5 dBc at ff). Every other word reads −48 dBc or lower at every corner, most of them at the quantization floor near 1 MHz. The first-cut pump, whose steering broke before it made, read −23.3 dBc at tt in the same bench.

## Cause

Two parts of the measured curve act on SR2's T_vco·t[n], which spans about ±1 ns:

- The up and down currents still differ after trim, by up to 3.6 % at tt (278.4 against 288.7 µA in sample 3) and 6 % at ff (403.4 against 427.5 µA in sample 5), because trim nulls the phase error and not the current mismatch. The curves depart from their least-squares lines by 2.7 to 9.9 ps at tt and up to 15.4 ps at ff, against the drawn pump's row of 5 ps. At ff the fitted curve reads as badly as the measured one, so there the bend is real.
- The measured points scatter by 0.15 to 0.20 fC rms about a smooth curve. Interpolated point to point, the scatter puts twenty small slope steps across the span of t[n], whose high powers SR2 does not keep free of tones. Random scatter of 0.2 fC on a straight curve alone reads −43.5 to −53 dBc over eight seeds. Part of this scatter follows the pump bench's time step: with the largest step cut from 200 ps to 5 ps, the scatter of sample 4 at ss falls from 0.16 to 0.08 fC and its spur from −42.4 to −44.7 dBc.

The last column of the table holds the same worst curve fitted by a cubic on each side of zero, which keeps the bend at zero and drops the scatter. The row is judged on the curve as measured.

## Fix

Not made here. It touches the PFD and the loop and is left open. The routes in view are these:

- Lock at a phase offset beyond the span of T_vco·t[n], as in the charge pump linearization of the reference (Familier and Galton, "Second and Third-Order Successive Requantizers for Spurious Tone Reduction in Low-Noise Fractional-N PLLs", section "Charge Pump Linearization"), so that the pump works on one straight branch of its curve whatever its mismatch.
- Measure the pump curve with a finer time step, so that the scatter that comes from the simulation leaves the model.

## Runs

`signoff sim signoff/pll.toml model` at tt, ss and ff on the schematics of this branch, with the make-before-break pump. The first-cut pump's figure comes from a standalone run of the same bench before that pump changed. The scatter and time-step comparisons are model runs outside CI with the ss curve of sample 4 measured by the pump bench's post_trim_curve at both time steps.
