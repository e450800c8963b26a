# VTUNE ripple at twice the oscillation frequency

## What failed

The oscillator's varactor wells drive current into VTUNE at 2·f0. With the first filter's 2 pF C3 on VTUNE, the transistor cycles of the loop bench showed 46 to 52 mVpp (design review F8). The plan asks for VTUNE to be decoupled at the oscillator and the decoupling to count as part of C3. The loop filter leaves room for about 1 pF there (see the note on pole placement), less than the 2 pF that moved out of the filter, so the ripple rose instead of falling.

| Decoupling at the oscillator | C3 in the filter | tt | ss | ff |
|---|---|---|---|---|
| 0.5 pF | 2 pF | 43 mVpp | 34 mVpp | 52 mVpp |
| 0.5 pF | none | 109 mVpp | 88 mVpp | 127 mVpp |
| 1 pF (now) | none | 79 mVpp | 65 mVpp | 92 mVpp |

Each figure is the largest over the points of the osc bench, at the oscillator's VTUNE pin, with VTUNE fed through R3. The first two rows were taken while the oscillator and the bench were still changing (10 to 20 ns timing windows), the last with the final oscillator.

## Cause

The P and N varactor gates swing in antiphase, so their fundamental currents cancel in the shared well, but the even-order part of their C-V curve does not. The tank's own 2 f0 common-mode ripple, 70 to 80 mVpp at ff, also reaches both gates in phase through the coupling capacitors.

## What was tried

- Decoupling of 0.5 pF and then 1 pF at the oscillator, as in the table. Each pF added to C3 pushes the filter's upper true pole further out.
- A 2 pF capacitor from the tail node to VSS, to steady the tank's common mode. At ff the ripple fell from 80 to 68 mVpp in band 0 at the window bottom but rose from 127 to 145 mVpp in band 15 at the window top, and the tank's common-mode ripple hardly moved, so it was removed.

## Status

Open. Every figure that the model and the loop take from the oscillator is measured with VTUNE fed through R3 and this C3, so the ripple's share of the frequency is inside them. At the same CP level, the oscillator fed through the filter runs 2.5 MHz (tt), 2.2 MHz (ss) and 2.9 MHz (ff) faster than with VTUNE held by an ideal source, in the band that serves 2.41 GHz, and going from 0.5 to 1 pF of decoupling moved band 15 at the window top by 0.35 MHz at ff.

## Runs

The osc bench at tt, ss and ff (ripple_max_mvpp), schematic, for each decoupling in the table. The tail-capacitor trial used the bench's oscillator runs at ff, band 0 at 0.45 V and band 15 at 1.34 V. The comparison with an ideal source used the bench's deck with the filter replaced by a short from the CP source, at VMID and VMID ± 0.1 V, in bands 9 (tt), 13 (ss) and 5 (ff).
