# Oscillator tail headroom

## What failed

The first core left the tail mirror in triode. With a 3 nH coil the swing reached the rails (up to 1.6 V peak differential), the tail node averaged 0.11 to 0.16 V and the block drew 2.3 to 3.2 mA instead of 4 mA, with pairs of 24 µm and 48 µm or 48 µm and 96 µm (NMOS and PMOS). After the coil went to 2 nH with the 48 µm and 96 µm pairs, the tail node still averaged 0.20 V at tt (3.46 mA). At ss in band 0 the block drew 2.27 mA, the differential amplitude fell to 558 mV and start-up took 13.7 ns.

## Cause

The tank common mode sits where the PMOS and NMOS pairs share the tail current, so VDD is split between the PMOS source-gate drop, the NMOS gate-source drop and the tail. At 1.71 V and 100 C the two pair drops used almost all of the supply. A large swing also pulls the tail node toward the lower tank node through the conducting NMOS, which is in triode for part of the cycle.

## Fix

The coil was set to 2 nH, so that 4 mA gives 1.2 to 1.6 V peak differential at tt instead of driving the tank into the rails. The NMOS pair went to 80 µm and the PMOS pair to 160 µm, which lowers both drops and raises the common mode to about 1.0 V at tt. The tail node now averages 0.32 V at tt in band 7 and 0.26 V in band 15, and the block draws 3.4 to 3.8 mA over every band and corner.

| Corner | Band | VTUNE (V) | Figure | Before | After |
|---|---|---|---|---|---|
| ss | 0 | 0.45 | supply current (mA) | 2.27 | 3.59 |
| ss | 0 | 0.45 | differential amplitude (mV peak) | 558 | 1055 |
| ss | 0 | 0.45 | start-up (ns) | 13.7 | 3.7 |
| tt | 7 | 0.85 | tail node mean (V) | 0.20 | 0.32 |

## Start-up at rest

At rest, before the tank swings, the tail was still in triode: at ss in band 0 its drain sat at 86 mV against a saturation voltage of 210 mV and it passed 2.16 mA, against 3.6 mA running. The small-signal loop gain at rest, the pairs' conductance (gm_n + gm_p)/2 over the tank's loss conductance at resonance, was 1.86 at ss (design review F11).

The pairs went from 80 µm and 160 µm to 120 µm and 240 µm, the NMOS pair to nfet_01v8_lvt (see the note on start-up at slow and cold), and the fixed tank capacitor shrank by the pairs' added capacitance.

| Corner | Start-up gain, 80/160 µm pairs | Start-up gain now |
|---|---|---|
| tt | 2.33 | 2.96 |
| ss | 1.86 | 2.50 |
| ff | 2.83 | 3.21 |

Pairs of 160 µm and 320 µm reached 2.59 at ss, but the varactor range in band 7 fell by 11 % at tt, so the middle size was kept. A 600 µm tail with the same mirror ratio added only 0.07 at ss. Holding closed bank plates on vbias1 (see the note on oxide stress) costs 0.06 at ss, through the switches' lower gate drive. The gains in the right-hand column are those of the final oscillator.

## Runs

The first table comes from the oscillator's former block deck on the schematic at the corner named, with the tail node probed in a copy of the deck. The start-up gains come from an operating point and an AC run of the oscillator with its loads in band 0 at VTUNE 0.45 V, the same measurement that the osc bench prints as startup_gain, schematic.
