# Ten transistor cycles that start in lock

## What failed

The first version of the ten cycles placed REF on the second DIV edge of the run, at the settling run's final corrected offset plus a 50 ps step. At tt the cycles counted right but their corrected offset rose by 55 ps, where the loop model, run from the same state with the same moduli, took back 15 ps. The oscillator ran 1.3 MHz faster than the settled fit at the same VTUNE. At ff the tank's first DIV edge came at 1.76 ns, while the tank was still growing.

## Cause

Four things, each seen in a run:

1. The first DIV edge set DN in the PFD with no REF edge to end it, so the pump drove for most of a period before REF arrived. Every DIV edge must come after REF's first edge or be paired with it.
2. The tank's start moves the averages of VTUNE and of the oscillator's AC-coupled nodes (varactor gates, bank plates, the bias ladder), which then relax over hundreds of ns. VTUNE rose by 20 mV within 2 ns of the start, and the gates by about 6 mV.
3. The transistor run took steps below T/50 (mean 7.8 ps), because XSPICE holds the truncation tolerance at 1, and trapezoidal steps slow an LC tank by (w h)^2 / 12. The oscillator fit ran at 8.3 ps throughout, so the loop's tank ran 0.3 MHz faster than its fit.
4. A 40 mV differential preset on the tank starts the coil at a third of its running current, so the swing builds over 2 ns, longer than the first DIV period's start at ff.

## Fix

The requantizer is released at 0.5 ns, before the tank's first DIV edge, and REF's first edge is paired with that edge. The tank is preset at the peak voltage of the coil's series resistor in the settled run, so the coil starts with its full current, as at a zero crossing of the running tank. A probe with no REF stops itself at the first DIV edge (`.option autostop`) and gives its time and how far VTUNE and each preset node of the oscillator moved in the 2 ns before it. The transistor run then starts each of them short of its locked level by that much. The transistor runs take xtrtol 7, so their steps stay at 8.3 ps.

The loop takes back only 0.15 to 0.25 of a step in ten cycles, and over the same cycles the requantizer's charge alone moves the corrected offset by as much. The correction is therefore the change of the corrected offset over the ten cycles less the change that the loop model shows from the same state without the step, and the step is 200 ps.

| Run at tt | Oscillator against its fit | Step | Correction, transistors | Correction, model |
|---|---|---|---|---|
| Second DIV edge, VTUNE lowered only | +1.28 MHz | 46.6 ps | +55.2 ps | |
| Same, xtrtol 7 | +0.96 MHz | 46.6 ps | +44.0 ps | |
| First DIV edge, every preset node lowered (window 2 to 4 ns) | +0.03 MHz | 43.2 ps | +10.2 ps | -14.7 ps |
| Same, window of the 2 ns before the edge | -0.18 MHz | 42.8 ps | +2.9 ps | -14.0 ps |
| Same, 200 ps step, less the model's motion without the step | -0.18 MHz | 192.8 ps | -46.8 ps | -41.6 ps |
| Same, coil preset at its full current | -0.26 MHz | 192.9 ps | -48.8 ps | -41.7 ps |

The first four rows give the plain change over the ten cycles.

## Linear mode

The product holds lock with LIN high, so the ten cycles run in the PFD's linear mode, while the settling run acquires with LIN low as the sequencer does. The lock moves between the modes, since DIV leads REF by about D/2 with LIN high. The bench measures the pump's curve in both modes at the corner, with CP held at the lock level, and finds each mode's lock where the charge per cycle meets the oscillator's VTUNE load. REF is then placed at the settling run's lock phase plus the shift between the two locks, plus the 200 ps step. The model of the ten cycles takes the linear-mode curve moved by the same shift, so that it spans zero offset as the model requires.

The cycles take back less of the step than the model does. At tt with LIN high the transistors took back 24.0 ps of a 196.5 ps step, and the model 64.2 ps. The oscillator is not the cause: from cycle to cycle it followed the VTUNE means at 71 to 97 MHz/V against the fit's 86.3 MHz/V, and over the ten cycles it ran 0.04 MHz from its fit. The charge per cycle is. Read from the filter's node voltages (each averaged over 1 ns, 5 ns after a REF edge, where no pulse runs), the pump delivered 15 to 37 fC a cycle more than the curve with CP held gives for the same offset, about 70 ps of offset, in each of the first nine cycles. In the linear mode CP falls by about 130 mV during DN and recovers during UP, and the pump's charge follows CP (see the note on the pump bench's linear curve). The step that the loop saw was therefore smaller than its nominal 200 ps. At ss the excess was 2 to 29 fC a cycle, and the transistors took back 41.6 ps against the model's 54.7 ps. The tri-state cycles of an earlier run at tt showed the same ratio (29.7 ps against 62.7 ps), which is not yet explained.

| Run | LIN | Step | Correction, transistors | Correction, model |
|---|---|---|---|---|
| tt, before the linear mode | low | 196.5 ps | -29.7 ps | -62.7 ps |
| tt | high | 196.5 ps | -24.0 ps | -64.2 ps |
| ss | high | 196.1 ps | -41.6 ps | -54.7 ps |

## Run

`benches/pll_bench.py loop` at tt, the ten cycles after one settling run, and the transistor probe at ff, schematic, before the PFD, pump, bias and divider changes that followed. The linear-mode figures come from the bench at tt on the present circuits and from its waveforms and pump curves replayed through the loop model, schematic.
