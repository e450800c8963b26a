# VTUNE kick at the switch to the linear mode

## What failed

With LIN raised as soon as the lock detector declared lock, and no other change, VTUNE jumped by 0.19 to 0.37 V at the switch (largest 20-cycle mean less the mean before LIN). At 2.34 GHz with D = 4 ns it reached 1.279 V, beyond the window's top of 1.25 V, from a landing near 0.91 V. The R5 sweep lands as close as 0.19 V to an edge of the window, closer than the smallest of these kicks. The lock flag held in every run.

## Cause

The lock point moves from REF at DIV to REF at DIV + D/2, a phase step of 3 to 5 VCO periods. In the linear mode the pair's charge is (Iup + Idn)·(Δ + D/2), so the pump puts Icp·D, about 0.9 pC at D = 3 ns, on the filter every cycle until the oscillator has gained D/2. The oscillator runs tens of MHz fast for a few hundred nanoseconds, and VTUNE follows.

## Fix

The divider takes the step instead of the oscillator. As the switch starts, phase_step lowers P by one for CTRL[8:6] DIV samples (reset value 4), so DIV arrives that many VCO periods early. The loop is left with the difference between the step and D/2, which is under half a VCO period when the step is chosen well:

| D (ns) | No step | Step 3 | Step 4 | Step 5 |
|---|---|---|---|---|
| 2.5 | +208, +191 | -8, -11 | -73, -57 | -137, -117 |
| 3.0 | +253, +231 | +40, +44 | -32, -19 | -96, -79 |
| 4.0 | +371, +319 | +123, +122 | +51, +59 | -13, -11 |

Each pair is the VTUNE kick in mV at 2.34 and 2.46 GHz. Without the step the model shows 2 or 3 PWIN pulses at the switch, and with any step none. The step nearest D/2 keeps the kick within 35 mV over the range of D.

LIN reaches the PFD four REFCK cycles after the divider's request. At D = 3 ns and 2.41 GHz, delays of 2 to 6 cycles give kicks of -15 to -23 mV. With a delay of 4 or 5 every 64-edge mean of the phase error after LIN is within 10 ps of its final value, while 2, 3 and 6 need 64 cycles to get there.

R5 now judges VTUNE 256 cycles after LIN and requires the lock flag to hold through the switch.

## Runs

Control bench, RTL in Icarus around the loop model at its nominal parameters, no transistors. The table comes from `benches/control_bench.py --case l1_kick_table`, which sets D on the model's nominal linear curve (a straight line of slope Iup + Idn). The LIN delays come from `benches/control_bench.py --case l1_switch --lin-delay N` with N from 2 to 6.
