# Fractional spurs from the pump curve

## What failed

The specification allows at most −45 dBc for the worst in-band fractional spur over 64 words. With the PFD in its tri-state mode, the model bench took at each corner the worst post-trim pump curve of ten mismatch samples (design review S3) and read:

| Corner | Worst spur (dBc) | Word | Spur at | Worst sample | Curve without mismatch (dBc) | Worst curve fitted smooth (dBc) |
|---|---|---|---|---|---|---|
| tt | −38.1 | 2399.0097 MHz (23, 64887) | 990 kHz | 5 | −39.9 | −43.4 |
| ss | −39.5 | 2399.2996 MHz (23, 65077) | 700 kHz | 3 | −41.7 | −46.5 |
| ff | −36.5 | 2399.0097 MHz (23, 64887) | 990 kHz | 5 | −38.9 | −38.6 |

Only the 16 words within 1 MHz of 2.40 GHz missed, where the fractional spur itself falls in band. Every other word read −48 dBc or lower at every corner. The first-cut pump, whose steering broke before it made, read −23.3 dBc at tt in the same bench.

## Cause

Two parts of the tri-state curve act on SR2's T_vco·t[n], which spans about ±1 ns about zero offset:

- The up and down currents still differ after trim, by up to 3.6 % at tt and 6 % at ff, because trim nulls the phase error and not the current mismatch. The curve's slope changes where UP and DN swap, right in the middle of the span.
- The measured points scatter by 0.15 to 0.20 fC rms about a smooth curve. Interpolated point to point, the scatter puts small slope steps across the span of t[n], whose high powers SR2 does not keep free of tones. Part of this scatter follows the pump bench's time step.

## Fix

The PFD now has a linear mode (LIN high after lock), as in the charge pump linearization of the reference (Familier and Galton, "Second and Third-Order Successive Requantizers for Spurious Tone Reduction in Low-Noise Fractional-N PLLs", section "Charge Pump Linearization"). DN runs from DIV to REF and UP from REF to DIV delayed by D, with both currents halved, so the loop locks with REF near DIV + D/2. Both switches conduct in every cycle and the pair's charge is (I_up + I_dn)·Δ + I_up·D, which is straight in the offset whatever the mismatch. The bend at the swap of UP and DN moves to the window's ends, at least 0.26 ns outside the span of T_vco·t[n] at every corner (D is 2.61, 3.71 and 5.18 ns at ff, tt and ss).

The model bench's figure with LIN high, from the post-trim linear-mode curve of the corner measured at five offsets over ±1 ns about its lock point:

| Corner | Worst spur (dBc) | Where | Worst line (dBc) | Curve departure (ps) |
|---|---|---|---|---|
| tt | −51.3 | 2374.9802 MHz, 958 kHz, bound | −63.4 at 2400.0504 MHz | 1.3 |
| ss | −50.8 | 2374.9802 MHz, 958 kHz, bound | −57.4 at 2399.8505 MHz | 2.1 |
| ff | −51.5 | 2374.9802 MHz, 958 kHz, bound | −63.2 at 2400.0504 MHz | 5.7 |

The worst figure at every corner is the highest bin of the quantization noise near 1 MHz, which reads as a bound and is no line. Lines remain only at the words within 1 MHz of 2.40 GHz and sit 18 to 27 dB below the tri-state mode's. The row is met at all three corners. The stretch row (−55 dBc) is not, because the bound from the quantization noise in a 763 Hz bin sits near −51 dBc.

The ten mismatch samples run outside CI (`benches/bench_model.py --samples`, eleven offsets a curve), because each costs the pump bench's whole trim search. At tt the worst sample (seed 4, trim code 20, departure 1.5 ps, scatter 0.18 fC) reads −50.4 dBc, a line at 300.6 kHz from the word 2399.6994 MHz (23, 65339). Its scatter is twice the nominal curve's, and the lines it makes at the words near 2.40 GHz stand 1 to 3 dB above the quantization noise's bound. Every sample's curve departs by at most 1.9 ps from its least-squares line. The samples have not run at ss and ff.

## Runs

The tri-state figures come from `signoff sim signoff/pll.toml model` at tt, ss and ff with the make-before-break pump, before the linear mode. The linear-mode figures of the corner's curve come from `benches/pll_bench.py model` at tt, ss and ff at commit c4fd685 (tt in a copy with the change to the control bench's lock case in the note on the lock time with the measured curve at tt). The samples at tt come from `benches/bench_model.py --corner tt --samples --attempts` at commit 3d2c283 with the pump bench of that time, in a copy with the same change. All figures are from the model with the schematic pump.
