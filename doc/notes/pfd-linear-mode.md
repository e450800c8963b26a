# PFD linear mode

## Design

The loop locks with LIN high, in the PFD's linear mode. DN then runs from the DIV edge to the REF edge and UP from the REF edge to the DIV edge delayed by D, so both currents act in every cycle and the charge per cycle is a straight line in the phase whatever the mismatch of the two currents. This is the charge pump linearisation of Familier and Galton ("Second and Third-Order Successive Requantizers for Spurious Tone Reduction in Low-Noise Fractional-N PLLs", section "Charge Pump Linearization"), in which the loop locks with the REF edge between two divider edges a constant delay apart. With LIN low the PFD is the tri-state PFD, which the loop uses for acquisition and which sets the reset overlap.

| Signal | LIN low | LIN high |
|---|---|---|
| UP | REF to the later edge, plus the reset overlap | REF to DIV after D |
| DN | DIV to the later edge, plus the reset overlap | DIV to REF |
| EARLY | REF before DIV | REF before DIV after D/2 |
| PWIN | a pulse longer than about D/2 | REF farther than about D from DIV + D/2 |
| Pump currents | Icp each | Icp/2 each, so the slope of the charge stays near Icp |

D is two halves of an RC ramp (res_high_po and cap_mim_m3_1), 3.9 ns at tt, 2.6 ns at ff and 5.2 ns at ss on the drawn PFD's extraction. The first half is shorter than the second, so that EARLY's threshold falls at the null of the middle trim code (see the note on EARLY's threshold on the extracted PFD). A third ramp, as long as half of D, delays the window gate for PWIN in both modes. The loop locks near REF = DIV + D/2, and the span of T_vco·t[n] (±0.83 ns) stays inside the straight part of the curve on both sides. The PFD takes LIN while REF is low, so the mode changes on a falling REF edge, far from any pulse.

The pump halves every copy of I0 in LIN mode by letting twenty more units share I0 with the twenty of M0. Twelve more up units switch in with LIN and centre the trim range on EARLY's threshold (see below).

## Figures

The pump bench, CP at VMID, the trim search into the loop filter, the curve with CP held (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Static phase error after trim, against EARLY's threshold | 1.96 ps (code 14) | 9.08 ps (code 16) | 3.66 ps (code 10) |
| Lock offset, DIV before REF | 1.857 ns | 2.580 ns | 1.309 ns |
| Departure of the curve from its line over ±1 ns | 0.82 ps | 1.49 ps | 5.22 ps |
| Slope of the curve | 313.0 µA | 254.8 µA | 385.3 µA |
| Gain at 0.45 V and VDD - 0.55 V | 310.8, 311.6 µA | 253.5, 253.9 µA | 383.0, 385.1 µA |
| Null at 0.45 V and VDD - 0.55 V, from the middle's | -15.4, -1.3 ps | -15.5, -1.4 ps | -20.5, -3.8 ps |
| Reference spur | -52.5 dBc | -51.7 dBc | -53.7 dBc |
| PWIN thresholds, REF and DIV side | 3.30, 3.24 ns | 4.82, 4.75 ns | 2.77, 2.30 ns |
| Tri-state reset overlap | 305 ps | 394 ps | 242 ps |
| Tri-state PWIN thresholds, REF and DIV side | 1.58, 1.64 ns | 2.40, 2.34 ns | 1.20, 0.83 ns |

Ten mismatch samples at tt (signoff's fixed seeds) settle 0.37 to 8.25 ps from EARLY's threshold after trim, at codes 0 to 24, and their curves depart from their lines by 0.47 to 1.66 ps. The tri-state PFD's post-trim curves departed by up to 8.1 ps in the ten samples of the earlier bench. Sample 2 ends at code 0, the end of the trim range, 2.6 ps from the threshold.

The reference spur rises from below -100 dBc in the tri-state mode to about -52 dBc, because CP now dips by about 130 mV during DN and recovers during UP in every cycle, and R3 with C3 pass 5.6 mV of that to VTUNE at 100 MHz at tt.

At ff the curve departs 5.22 ps from its line, against the pump's own goal of 5 ps, with both ends low. With D at 2.6 ns the ends of the ±1 ns span leave pulses of about 0.3 ns, which may account for it, but no run has separated that. The crossed corners agree with that. D follows the passives, and the curve departs by more than 5 ps wherever D is short: 5.39 ps at ss_passives_low (D about 3.35 ns) and 5.22 ps at ff (2.6 ns), against 1.17 ps at ff_passives_high (4.16 ns), 1.11 ps at tt (3.7 ns) and 1.49 ps at ss (5.2 ns). D is twice the settled offset of the pump bench (outside signoff at commit d7b4057 for the crossed corners, CI run for tt, ss and ff, schematic). At ss the curve first read 8.7 ps while the bench closed the hold on CP inside the running loop, and 1.5 ps from a fresh start with CP held (see the note on the pump bench curve in the linear mode). The tri-state PWIN threshold at ff on the DIV side is 0.83 ns, which still clears the phase spread of a locked loop. The tri-state overlap at ss is 394 ps, within the 150 to 400 ps of the PFD's row by 6 ps, because the reset path now passes AND-OR gates that select the mode.

## What failed on the way

EARLY's threshold first sat 63 ps from the null of code 16 at tt, on the side of too little up current, so the trim needed code 27 to 28 of 31 and kept under 20 ps of reach for mismatch and corners. Three changes were tried:

1. The arbiter took the middle tap of D straight from the delay. EARLY then read low at every offset, because the tap falls about 0.3 ns after UF's output at the end of the cycle and the later falling input takes the latch.
2. A flop clocked by UF's output put REF through two flops, as DIV passes AF and HF. That moved the threshold by 172 ps, not 63 ps, because UF's output is a slow, loaded edge, and the search ended at code 0 with its null 7 ps short of the threshold.
3. Twelve up units, switched in with LIN, shift the null of code 16 by about 75 ps. The search ends at code 14 at tt, 2 ps from the threshold.

The third is built.

## Runs

`signoff sim signoff/pll.toml pump` on the schematics: tt from the nominal run of `--corner tt --samples 10` at commit 9e6e872 (540 CPU seconds), ss at commit f08efd0 (650 CPU seconds), ff at commit c6021cb (799 CPU seconds), and the ten samples at commits 9e6e872 to c6021cb, each taking the bench as it stood when it started. The commits differ only in the bench's cycle schedule, not in the search. A sample took 301 to 444 CPU seconds. The attempts above come from standalone runs of the pump bench at tt. The fault fault_pump_dummy_amplifier, applied to a copy at commit c6021cb, leaves the trim at code 0 and reads a static phase error of 516 ps at tt, so static_phase_error is missed there.
