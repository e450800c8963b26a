# Oscillator start-up at slow and cold

## What failed

Run once outside CI at the crossed corner ss_cold (ss devices, 1.71 V, -40 °C, resistors and capacitors high), the oscillator did not start in band 0. The osc bench found 53 mV of differential swing 10 ns after its start pulse, where every standard corner had reached more than 1.1 V, and stopped with "no steady oscillation". The start-up loop gain at rest was 1.00.

## Cause

At slow and cold the thresholds of both pairs are highest and the bias current, which is proportional to absolute temperature, is lowest. With VDD at 1.71 V, the PMOS source-gate drop and the NMOS gate-source drop at rest left the tail 16 mV, and the tail passed 0.56 mA instead of the 3 mA that its mirror asks for. The pairs' conductance then just matched the tank's loss.

## Fix

The NMOS pair is now nfet_01v8_lvt at the same size (120 µm, 0.15 µm). The tank's common mode is set by the PMOS pair and the tail current, so a lower NMOS threshold goes straight to the tail's drain voltage.

| Corner | Start-up gain, nfet_01v8 pair | With nfet_01v8_lvt |
|---|---|---|
| ss_cold | 1.00 | 1.64 |
| ss | 2.24 | 2.50 |
| tt | 2.73 | 2.96 |
| ff | 3.15 | 3.21 |

Wider PMOS (320 µm) would add 0.16 at ss_cold and a 500 µm tail 0.07, each with more capacitance or current, so neither was kept. The right-hand column is the final oscillator, whose other changes (plate resistors, ladder, top tap) moved these gains by 0.02 at most.

## Runs

The osc bench at ss_cold, standalone, before the change. The start-up gains come from the bench's operating point and AC run in band 0 at VTUNE 0.45 V, schematic, before and after the change.
