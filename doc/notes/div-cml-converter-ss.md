# CML-to-CMOS converter at ss

## What failed

The first converter in div23_cml used 1 um nfet_01v8_lvt source followers at 50 uA, a 2 um NMOS pair with a 100 uA tail, and a pfet_01v8 current-mirror load. It worked at tt, but at ss (1.71 V, 100 C) its output node only swung between 1.13 V and 1.71 V, so OUT stayed high and MODOUT stayed low. The cell itself still divided correctly.

## Cause

Two drops added up. The narrow followers shifted the CML levels down by about 0.9 V at ss, which left the pair tail node near 0 V and starved the tail device. The pfet_01v8 diode needed about 1.1 V at 100 uA, so the mirror had almost no headroom either.

## Fix

The followers are 4 um wide and run near threshold, so the shift is about 0.65 V. The pair devices are 4 um, the tail is 150 uA, and the mirror uses pfet_01v8_lvt (6 um, 0.35 um long). The first inverter after the mirror is 2/1 um to keep the fanout to the output inverter at two.

| Corner | Converter output swing | F1 to OUT, rise / fall |
|---|---|---|
| before, ss | 1.13 to 1.71 V | no output |
| after, tt | full rail | 187 / 250 ps |
| after, ss | full rail | 278 / 393 ps |

The converter delay is part of the modulus feedback path from cell 1 to cell 2 and back, which must fit in two input cycles (690 ps at 2.9 GHz).

## Runs

The single-cell testbench at 2.9 GHz with MODIN and P high, at tt, ss and ff. All figures come from the schematic.
