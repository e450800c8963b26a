# Oscillator Kvco tilt at ff

## What failed

Kvco was flat at tt and ss but tilted at ff. Over the whole window (0.45 V to VDD - 0.55 V) the first cut departed from its mean gain by ±16.5 % in band 0, ±15.3 % in band 8 and ±12.9 % in band 15 at ff, against ±3.5 % to ±6.0 % at tt and ss. The lowest 0.11 V of the window had 15 % less gain than the mean.

## Cause

The accumulation edge of the varactor moves with temperature. With all three segments on one tap, the tuning gain peaks near VTUNE 0.4 V at ss (100 °C), 0.7 V at tt and 0.9 V at ff (-40 °C). The bias ladder is a resistor divider of VDD, so it follows the supply but not this shift.

## What was tried

The bottom tap was lowered from 0.35 V to 0.25 V to reach further down at ff. In band 7 the lowest ff step stayed at 64 MHz/V (against 66 MHz/V before) while tt worsened to ±8.4 %, so the tap went back to 0.35 V.

## Status

Open at the hot crossed corners. The loop only works inside the reachable window, the VTUNE span over which a band search landing can put it (VMID's frequency ± (step/2 + r), about ±0.22 V). The osc bench judges the gain over that span, in the bands that serve 2.34 and 2.46 GHz. The current oscillator holds it inside the plan's ±8 % at tt, ss and ff.

| Corner | Bands | Flatness over the reachable window |
|---|---|---|
| tt | 6, 11 | 5.3 % |
| ss | 10, 14 | 6.3 % |
| ff | 1, 7 | 6.1 % |
| ss_cold | crossed | 5.6 % |
| ff_passives_high | crossed | 6.8 % |
| ss_passives_low | crossed | 8.9 % |
| ff_hot_low | crossed | 13.5 % |

The two hot crossed corners (100 °C at 1.71 V with the passives low) miss the plan's ±8 %. In both the gain falls in the top third of the reach, because hot moves the top segment's edge down in VTUNE and nothing is left to tune there. At ff_hot_low band 8 gives 100 MHz/V from 0.5 V to 0.8 V, 94 MHz/V up to 0.96 V and 82 MHz/V above. The standard ss corner is hot too but has its passives high, which puts different bands on the range ends, and stays at 6.3 %.

Outside the reachable window the tilt is still there at the standard corners. At ff, band 1 has 63 MHz/V from 0.45 V to 0.60 V and 81 MHz/V at the top, against a mean of 74 MHz/V.

## Next step

A tap that tracks the varactor's flat-band voltage with temperature, for example one referenced to a diode-connected pfet, would remove both tilts. It has to keep the top gate under 1.95 V at ff, where the tap is lowest in that scheme.

## Runs

The first-cut figures came from the oscillator's former block deck with nine VTUNE points over each corner's window, bands 0, 8 and 15, on the schematic. The table comes from the osc bench at tt, ss and ff and, once outside CI, at the four crossed corners (kvco_flatness_pct, from seven points a band), schematic.
