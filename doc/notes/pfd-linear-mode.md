# PFD linear mode

## Design

The loop locks with LIN high, in the PFD's linear mode. DN then runs from the DIV edge to the REF edge and UP from the REF edge to the DIV edge delayed by D, so both currents act in every cycle and the charge per cycle is a straight line in the phase whatever the mismatch of the two currents. This is the charge pump linearisation of Familier and Galton ("Second and Third-Order Successive Requantizers for Spurious Tone Reduction in Low-Noise Fractional-N PLLs", section "Charge Pump Linearization"), in which the loop locks with the REF edge between two divider edges a constant delay apart. With LIN low the PFD is the tri-state PFD, which the loop uses for acquisition and which sets the reset overlap.

| Signal | LIN low | LIN high |
|---|---|---|
| UP | REF to the later edge, plus the reset overlap | REF to DIV after D |
| DN | DIV to the later edge, plus the reset overlap | DIV to REF |
| EARLY | REF before DIV | REF before DIV after D/2 |
| PWIN | a pulse longer than about D/2 | REF farther than about D from DIV + D/2 |
| Pump currents | Icp each | Icp/2 each, so the slope of the charge stays Icp |

D is two matched halves of an RC ramp (res_high_po and cap_mim_m3_1), so it follows the filter's own RC product over the corners. A third copy of one half delays the window gate for PWIN in both modes. The loop locks near REF = DIV + D/2, about 1.86 ns at tt, and the span of T_vco·t[n] (±0.83 ns) stays inside the straight part of the curve on both sides. The PFD takes LIN while REF is low, so the mode changes on a falling REF edge, far from any pulse.

The pump halves every copy of I0 in LIN mode by letting twenty more units share I0 with the twenty of M0. Twelve more up units switch in with LIN and centre the trim range on EARLY's threshold (see below).

## Figures

The pump bench at each corner, CP at VMID, the trim search into the loop filter, the curve with CP held (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Static phase error after trim, against EARLY's threshold | 2.09 ps (code 14) | | |
| Lock offset, DIV before REF | 1.857 ns | | |
| Departure of the curve from its line over ±1 ns | 0.76 ps | | |
| Slope of the curve | 312.9 µA | | |
| Gain at 0.45 V and VDD - 0.55 V | 310.8, 311.5 µA | | |
| Null at 0.45 V and VDD - 0.55 V, from the middle's | -15.7, -1.6 ps | | |
| Reference spur | -52.5 dBc | | |
| PWIN thresholds, REF and DIV side | 3.28, 3.24 ns | | |
| Tri-state reset overlap | 307 ps | | |
| Tri-state PWIN thresholds | 1.55, 1.63 ns | | |

The reference spur rises from below -100 dBc in the tri-state mode to -52.5 dBc at tt, because CP now dips by about 130 mV during DN and recovers during UP in every cycle, and R3 with C3 passes 5.6 mV of that to VTUNE at 100 MHz.

## What failed on the way

EARLY's threshold first sat 63 ps from the null of code 16 at tt, on the side of too little up current, so the trim needed code 27 to 28 of 31 and kept under 20 ps of reach for mismatch and corners. EARLY's DIV input passes one more flop (AF) than the REF input, and the reset paths and the charge shared at the steering switches add to it. Three changes were tried:

1. The arbiter took the middle tap of D straight from the delay. EARLY then read low at every offset, because the tap falls about 0.3 ns after UF's output at the end of the cycle and the later falling input takes the latch.
2. A flop clocked by UF's output put REF through two flops as well. That moved the threshold by 172 ps, not 63 ps, because UF's output is a slow, loaded edge, and the search ended at code 0 with its null 7 ps short of the threshold.
3. Twelve up units, switched in with LIN, shift the null of code 16 by about 75 ps. The search ends at code 14 at tt, 2.1 ps from the threshold.

The third is built.

## Runs

The pump bench standalone at tt (`benches/pll_bench.py pump --corner tt`), 429 CPU seconds, and `signoff sim signoff/pll.toml pump --corner ss,ff --samples 0`. The attempts above come from standalone runs of the same bench at tt. All figures come from the schematic.
