# Loop filter poles with the oscillator's input in C3

## What failed

The first filter placed its isolated RC corners at the plan's zero and poles and ignored the oscillator's VTUNE input. That input adds 1.1 to 1.8 pF to C3, so the true poles moved to 2.0 and 11.0 MHz at ss and the worst phase margin over the plan's box fell to 46.7° (design review F2). The gain bench measured 46.2° at tt with the first filter and the current oscillator.

The plan then asks for the true poles near 4.5·fc and 12·fc with the oscillator's input counted in C3. No set of R1, C1, C2 and R3 does that.

## Cause

For C2 ∥ (R1 + C1) followed by R3 and C3, the transimpedance is (1 + s·R1C1) / (s·Ct·(1 + b1·s + b2·s²)) with Ct = C1 + C2 + C3. Its two poles are real and placed at p1 and p2 only if (b1 - c·R1C1)² ≥ 4·b2·(1 - c), where c = C3/Ct. Because C3 charges through R1 once C1 is a short, C3 adds to C2 in the lower pole, and the two poles cannot be pulled apart when C3 is large.

| Zero | True poles | Largest C3 / Ct | Phase margin at the nominal point |
|---|---|---|---|
| fc/6 | 4.5·fc, 12·fc | 0.57 % | 63.2° |
| fc/6 | 4.5·fc, 20·fc | 1.04 % | 65.1° |
| fc/6 | 4·fc, 30·fc | 1.71 % | 64.6° |

A 1 MHz loop with Icp near 300 µA and Kvco near 85 MHz/V needs Ct of about 165 pF, so the plan's placement allows C3 of 0.95 pF. The oscillator's input is 1.1 to 1.8 pF on its own (its wells, the source-drain junctions of the varactors, and the varactors' gate-to-well capacitance, which their 10 kOhm gate bias holds in place below a few MHz), and the decoupling at the oscillator adds 1 pF.

## Fix

The zero stays at fc/6 and the upper pole goes as low as a C3 of 2.1 to 2.8 pF allows. The values were chosen for the worst phase margin of the analytic loop over RC ×0.73 to ×1.33 (the MIM decoupling moving with the RC product, the devices' capacitance not) and loop gain ±20 %, which is 61.7°.

| Element | Value |
|---|---|
| R1 | 5.6 kOhm (res_high_po, 1 µm by 16.07 µm) |
| C1 | 176 pF (88 × 2 pF cap_mim_m3_1) |
| C2 | 2.1 pF |
| R3 | 6.5 kOhm |
| C3 | the oscillator's VTUNE input with its 1 pF decoupling, 2.2 to 2.8 pF |

With C3 between 2.1 and 2.7 pF (the analytic model's span) the zero sits at 161 kHz and the true poles at 5.1 to 4.2 MHz and 32.3 to 30.7 MHz at tt. The gain bench measures the loop from an AC run of this filter with the oscillator's input, the measured pump gain and Kvco at both ends of the reachable window.

| Corner | pm_deg | Crossover, least to most (MHz) |
|---|---|---|
| tt | 62.1 | 0.89 to 1.10 |
| ss | 58.9 | 0.95 to 1.06 |
| ff | 61.8 | 0.96 to 1.14 |

The upper pole near 30 MHz passes 7.9 dB more at 100 MHz than poles at 4.5 and 12 MHz would, and 10.9 dB more than the first filter with its 2 pF C3. The pump bench's reference spur row covers that.

## Runs

The bound and the element values come from the closed form above and a small numerical search over placements. The measured margins come from the gain bench at tt, ss and ff (schematic), the first figure from the same bench with the first filter at tt.
