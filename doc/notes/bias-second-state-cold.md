# Bias block stuck at ss and -40 C

## What failed

At ss, 1.71 V and -40 C the operating point of the bias block with diode loads on its outputs gave 8.7 uA at IB_VCO in place of about 77 uA, with VMID 20 mV high and 4.3 k of output impedance. The output buffer bench landed on the same state at that corner (see the note on the buffer at ss and -40 C).

## Cause

The start-up device XMS3 stayed on. In that state VN and VP both sit near 0.59 V, below the threshold of the standard XMS2 at that corner, so XMS2 never pulls SX down and the kick current itself holds the core at a low current.

## Fix

XMS2 is an LVT device. At 0.59 V it conducts far more than the 20 um long pull-up XMS1, so SX falls and the kick stops in that state, while at VN = 0 it is still off and the kick still starts the core. Started from the stuck state (.nodeset) and with source stepping alone, the operating point now lands on the working state at ss_cold, tt and ff_passives_high, and the first cut landed on the stuck state both ways at ss_cold. Start-up from a 100 ns supply ramp now takes 0.48 to 0.83 us over the corners and crossings, against 0.27 to 0.34 us before, because the kick stops earlier.

| Corner | IB_VCO | VMID error | Start-up |
|---|---|---|---|
| tt | 101.9 uA | -0.5 mV | 0.54 us |
| ss | 104.1 uA | +1.0 mV | 0.51 us |
| ff | 101.3 uA | -2.6 mV | 0.60 us |
| ss_cold | 76.6 uA | +11.2 mV | 0.83 us |
| ff_hot_low | 133.5 uA | -5.7 mV | 0.48 us |
| ss_passives_low | 147.2 uA | +0.2 mV | 0.48 us |
| ff_passives_high | 72.2 uA | -3.2 mV | 0.64 us |

The currents follow the beta multiplier's own spread: they are near 100 uA at the three corners of the specification, where the resistor corner moves with the transistors, and span 72 to 147 uA at the crossings, where it does not. The other outputs scale with IB_VCO.

## Runs

The pump bench's bias run (the bias block from a supply ramp, each output into a diode behind an ammeter) at every corner and crossing, and the same deck with `.nodeset` on SX, VN and VP at the stuck state and with `gminsteps=0 noopiter`, before and after the change (schematic).
