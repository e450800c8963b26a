# Oscillator oxide and junction stress at large swing

## What failed

In the first cut, nodes that were biased near VDD and AC-coupled to the tank swung well above the supply. At the top band and the top of the VTUNE window, the plates of an open bank bit were held at VDD and carried the tank swing through the bank capacitor. The off switch of that bit has its gate at 0 V, so its gate-drain voltage followed. The gate of the top varactor segment sat on a 1.65 V tap with its source and drain on VSS. The pull-up pfet of an open plate had its drain above its well at every peak, which is a forward-biased junction.

| Corner | Largest voltage, first cut | Where | Forward bias, first cut |
|---|---|---|---|
| ff | 2.62 V | plate 3 pull-up and pull-down, switch XMS3 | 0.72 V (XMU3N drain to well) |

The design review measured 2.51 V at tt and 2.65 V at ff at the same nodes. The models raise no error, so only the stress check shows it.

## Cause

At ff the tank swings from 0.19 V to 1.87 V on each side. A node that sits at VDD and follows that swing through a capacitor peaks near VDD + 0.84 V. The top varactor gate sat on 1.73 V at ff and followed 80 % of the swing.

## Fix

- Open plates are biased from the tank's own common mode (node vcm, taken from TP and TN through 50 kOhm each), so they swing between the same limits as the tank. Each plate hangs from its bit's bias node through 20 kOhm (see the note on settling after start).
- Closed plates sit on vbias1 (0.35 V) rather than VSS. On VSS they rode the tank's 2 f0 common-mode ripple 50 mV below ground at ff and took the pull-up's drain junction to 1.94 V.
- The top varactor tap went from 1.65 V to 1.55 V.
- Sources and drains of the middle and top varactor segments moved from VSS to vbias1. The oxide of those segments now sees the gate's peak less 0.35 V, and vbias1 stays below the window's 0.45 V, so the source-drain junctions to the VTUNE well stay reverse biased.

After the fix the largest voltages at ff are 1.92 V, on the band inverters (VDD plus the ripple on their outputs) and between gate and drain of an off bank switch at the top of the tank swing. The top varactor's oxide sees 1.86 V at ff.

| Corner | vox_max_v | forward_max_v |
|---|---|---|
| tt | 1.823 | 0.023 |
| ss | 1.730 | 0.020 |
| ff | 1.916 | 0.026 |

## Runs

The osc bench (vox_max_v and forward_max_v, over every point it measures, including band 15 at the window top) at tt, ss and ff, schematic. The first-cut figure comes from the same stress measurement on the first-cut vco, band 15, CP at 1.34 V, ff.
