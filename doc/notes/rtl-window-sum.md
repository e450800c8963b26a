# SR2 window sums are not exact

## What failed

The specification's design checks ask that the requantizer's output sum to exactly 2^16·α over each 2^16-cycle period. The reference model of SR2 does not do that. Over a window of 2^16 DIV edges the sum of N − Nint comes to FRAC plus a small integer, and that integer is zero in only about half of the windows.

| Word (Nint, FRAC) | Windows | −2 | −1 | 0 | +1 | +2 |
|---|---|---|---|---|---|---|
| 24, 6554 | 132 | 3 | 32 | 65 | 31 | 1 |
| 24, 1 | 132 | 1 | 31 | 61 | 36 | 3 |
| 24, 32768 | 132 | 4 | 34 | 60 | 33 | 1 |
| 24, 65535 | 132 | 2 | 37 | 57 | 30 | 6 |
| 24, 0 | 132 | 4 | 28 | 66 | 31 | 3 |

Nint 23 gives the same counts, because the integer bits never reach a stage's parity.

## Cause

Each stage's running sum t_j is bounded but random, so it does not return to the same value at both ends of a window. Summing the stage rule over the pipeline gives, for every edge,

N[n+1] = Nint + α + Φ[n] − Φ[n+1], with Φ = Σ_j (x_j − d_j) / 2^(17−j)

where x_j is the word held at stage j's input and d_j is its last t_j. The sum over any window is therefore FRAC plus the drop of Φ across it. Φ is bounded, so the long-run mean is exactly Nint + α and no bit is lost, but a window sum is exact only when Φ happens to repeat. A requantizer whose window sums were always exact would need a periodic t_j, and a periodic t_j brings back the tones that the design removes (E. Familier and I. Galton, "Second and Third-Order Successive Requantizers for Spurious Tone Reduction in Low-Noise Fractional-N PLLs", section "Making t[n] Spur-Free").

## Fix

Not fixed yet. The specification's check stands as written, and its row (requantizer_sum) stays on the pending list until the design meets it. A candidate is to bring every stage's running sum back to its starting value at the period boundary, whose effect on the spectra of t and t^2 must be measured before it is taken.

Meanwhile tests/test_requant.py checks the identity above, which holds for the design as it is:

- Over edges 18 to 65553 after reset release (the first 2^16 edges once the reset contents have left the 16 stages), Σ(N − Nint) − FRAC equals Φ[17] − Φ[65553] exactly and lies within ±3, for Nint 23 and 24 and FRAC 6554, 1, 32768, 65535 and 0.
- Over that same window the 2.41 GHz word (Nint 24, FRAC 6554) sums to exactly 2^16·α.

## Run

The table comes from the reference model, run for 18 + 3·2^16 edges per word with a window starting every 997 edges from edge 18.
