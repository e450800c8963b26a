# Loop model

model/loop.py is a time-domain model of the whole loop that steps one reference cycle at a time. It takes the pump's measured charge-versus-phase curve, the filter's element values and the oscillator's measured band table, and it is driven by the divider's modulus sequence, so the requantizer's T_vco·t[n] and the pump's bend act on it as they do on the transistors. The kernel is compiled with numba and runs about 2.5 µs a cycle.

## Equations

Each call advances one reference cycle, from the falling REF edge before REF edge k to the one after it, so that in lock every cycle holds exactly one REF edge and one DIV edge, and the cycle ends where the logic samples EARLY and PWIN.

The PFD is tri-state. A REF edge sets UP and a DIV edge sets DN, and the later of the two ends the pair. Its offset Δ is the DIV edge's time less the REF edge's, so Δ is positive when REF leads. The pump's net charge for the pair is read from the measured curve Q(Δ) and put on C2 as an impulse at the later edge. A pulse that is still open at the end of a cycle (the loop is out of lock) delivers its charge so far at that moment, and the rest when it closes, so a stalled divider cannot hold charge back indefinitely. Beyond the curve the charge grows at the measured up or down current. Trim and scale act on the curve as follows, with g_dn = S/S_table and g_up = g_dn·(1 + step·(T − 16))/(1 + step·(T_table − 16)):

Q(Δ; T, S) = g_dn·Q_table(Δ) + (g_up − g_dn)·I_up·(max(Δ, 0) + overlap)

In the linear mode (LIN high) DN runs from the DIV edge to the REF edge and UP from the REF edge to DIV delayed by D, so the pair's charge is (I_up + I_dn)·Δ + I_up·D, straight in Δ whatever the currents' mismatch, and the loop locks with Δ = −D·I_up/(I_up + I_dn), REF near DIV + D/2. The model reads that charge from a second measured curve Q_lin(Δ) and puts it on C2 at the pair's end, DIV + D (or REF, when REF comes later). Both pulses also carry the reset overlap, so the trim scales the up share I_up·(Δ + D + overlap) in the same way as above, from the trim code at which the linear curve was measured. Beyond the measured curve the charge grows at I_up + I_dn inside the window and at the one current that still acts outside it. These are the currents with LIN high, which the pump halves, so they default to half the linear curve's slope each. EARLY is 1 when REF comes before DIV + D/2, and PWIN is set when REF falls outside DIV to DIV + D. The mode can change from one cycle to the next, so a bench can raise LIN in lock.

The filter's node voltages (CP on C2, the top of C1, VTUNE on C3) obey C·dv/dt = −G·v between impulses. They are advanced exactly through the modes of −C⁻¹G, which are found from its symmetric form. One mode has a rate of zero and carries the filter's total charge. C3 includes the oscillator's VTUNE input.

The oscillator's frequency is the band's table at VTUNE, interpolated linearly. Because VTUNE is a sum of exponentials, the phase integral is exact while VTUNE stays on one segment of the table, and a span that crosses a breakpoint falls back to Gauss-Legendre quadrature. DIV edge k + 1 falls when the phase since edge k reaches the period's modulus, found by Newton steps. The modulus registered at DIV edge k sets the period from edge k + L, where L is the divider's latency (1 for the mmd).

While HOLD is asserted, the pump delivers nothing, every filter node is pulled towards VMID with a time constant of 110 ns, and each DIV edge registers the hold modulus of 19.

## Entry points

| Call | Use | Returns |
|---|---|---|
| `run(parameters, moduli, state, band, cycles, first_periods, trim, scale, linear)` | a batch run driven by the modulus registered at each DIV edge | `Trajectory` |
| `Loop(parameters, state, band, first_periods)` | a loop to step under logic | a stepping object |
| `Loop.step(band, hold, trim, scale, moduli, linear)` | one reference cycle at the given codes, taking one modulus for each DIV edge in it | `Cycle` |
| `settled_state(parameters, band, ratio, trim, scale, linear)` | the locked state at a constant ratio | `State` |
| `nominal_parameters(vdd)` | values typed from the tt schematic, for benches that run no transistors | `Parameters` |
| `open_loop_gain`, `filter_impedance`, `oscillator_frequency`, `oscillator_gain`, `vtune_for` | the linear loop and table look-ups | values |

`linear` is LIN and defaults to the tri-state mode. A bench that calls the kernel `_advance` directly appends three arguments after `div_count` for the linear mode: a boolean row with one entry a cycle, and the linear curve's offsets and charges (`Parameters.linear_tables()`). Without them every cycle runs in the tri-state mode. `Parameters.scalars()` carries D, the linear curve's trim correction and the EARLY threshold.

`first_periods` gives the moduli of the first L periods, which no modulus in the sequence sets. `run` fails when the sequence runs out before the last cycle. `Loop.step` reports how many moduli it took as `used`, and the caller keeps the rest for the next call.

| Quantity | Unit | Sign |
|---|---|---|
| offset (Δ), `State.offset` | s | DIV edge less REF edge, positive when REF leads |
| pump charge | C per pair | positive into the filter |
| VTUNE, CP, C1 top | V | to ground |
| frequency | Hz | |
| `Trajectory.vco_error(ratio, fref)` | s | DIV edge less its ideal time less T_vco·t[n], the oscillator's own timing error |
| EARLY | 0 or 1 | 1 when REF led the last decided pair (linear mode: REF before DIV + D/2) |
| PWIN | 0 or 1 | 1 when that pair's pulse outlasted 1.5 ns (linear mode: REF outside DIV to DIV + D) |

Note that the offset of benches/loopmeasure.py is REF less DIV, the opposite sign.

## Simplifications

- The pump's charge is an impulse. In lock the pulses last at most about 1.5 ns against a 10 ns cycle and an 11 ns fastest filter mode, so the timing of the charge within the pulse moves the DIV edges by well under a femtosecond.
- The pump has no output resistance and no leakage. Its charge is clipped where it would take CP beyond the rails.
- HOLD's pull to VMID is applied once a cycle, at its start.
- The curve is measured at one CP level, and the scale S is taken to scale the whole curve, mismatch included.
- In the linear mode the DN and UP parts of a pair are put on C2 together at its end, not each at its own time.

## Nominal parameters

`nominal_parameters()` is labelled "nominal, typed from the tt schematic (no simulation)". It holds the present filter (R1 = 5.6 kΩ, C1 = 176 pF, C2 = 2.12 pF with its wire load, R3 = 6.5 kΩ, C3 = 2.49 pF, which is the oscillator's VTUNE input with its 1 pF decoupling as the model bench's AC run reads it at tt, plus the wire load), a straight pump curve of 300 µA at S = 4 with the PFD's 262 ps overlap, a trim step of 0.621 %, a linear-mode curve that is a straight line of slope 600 µA through the middle of a 3 ns window (nominal, with no simulation behind it), and a table of 16 bands fitted to the first-cut oscillator at tt: 2.21 to 2.66 GHz less the 11 MHz of the wire loads, with band 7 at 2.41 GHz at 1.176 V and 78.2 MHz/V, Kvco following f³. The model bench measures all of these at its corner instead.

## Tests

tests/test_loop_model.py holds these known answers:

| Case | Known answer | Tolerance |
|---|---|---|
| 200 ps phase step | closed-form linear loop's step response | 4 % of the step |
| the same with half the pump current | differs from the linear loop at full current | over 10 % |
| 10 mV frequency step | linear loop's ramp response; final VTUNE from the table | 2 %; 0.1 mV |
| filter impulse | partial fractions of its impedance; charge shared over C1 + C2 + C3 | 10⁻⁶ |
| one modulus raised, latency 1 and 2 | first edge moved is edge j + L + 1, by one oscillator period | exact, 1 % |
| requantizer's sequence out by one cycle | corrected error spans over 300 ps against under 60 ps | |
| trim at 0 and 31 | lock offset from the balance of the up share | 2 % |
| linear mode, nominal curve | lock at −D/2, no PWIN | 0.05 ps |
| linear mode, up current 10 % strong and 10 % weak | lock at −D·r/(1 + r) | 0.1 ps |
| linear mode, 200 ps phase step | linear loop at Iup + Idn, and not at Icp | 4 % of the step; over 10 % |
| linear mode, trim at 0 and 31 | lock at −(r·D + (r − 1)·overlap)/(1 + r) from the trimmed up current | 0.1 ps |
| linear curve cut to its middle third | charge beyond it at I_up + I_dn inside the window, one current outside | 10⁻⁹ |
| linear mode, REF 0.3 and 1.8 ns either side of the window's middle | EARLY and PWIN | exact |
| LIN raised in lock | settles at −D/2 without leaving the window | 1 ps |

Garbled tables (out of order, not finite, wrong lengths, falling bands), moduli outside 16 to 31 or not whole, a state beyond half a cycle, codes outside their range, a linear curve without its delay or with a delay over 0.45 of a period, and a linear-mode run on parameters without a linear curve all raise `ModelError`.
