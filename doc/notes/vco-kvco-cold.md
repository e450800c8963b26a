# Oscillator Kvco tilt at ff

## What failed

Kvco was flat at tt and ss but tilted at ff. Over the whole window (0.45 V to VDD - 0.55 V) the first cut departed from its mean gain by ±16.5 % in band 0, ±15.3 % in band 8 and ±12.9 % in band 15 at ff, against ±3.5 % to ±6.0 % at tt and ss. The lowest 0.11 V of the window had 15 % less gain than the mean.

## Cause

The accumulation edge of the varactor moves with temperature. With all three segments on one tap, the tuning gain peaks near VTUNE 0.4 V at ss (100 °C), 0.7 V at tt and 0.9 V at ff (-40 °C). The bias ladder is a resistor divider of VDD, so it follows the supply but not this shift.

## What was tried

The bottom tap was lowered from 0.35 V to 0.25 V to reach further down at ff. In band 7 the lowest ff step stayed at 64 MHz/V (against 66 MHz/V before) while tt worsened to ±8.4 %, so the tap went back to 0.35 V.

## Fix

The loop only works inside the reachable window, the VTUNE span over which a band search landing can put it (VMID's frequency ± (step/2 + r), about ±0.22 V). The osc bench judges the local gain over that span, in the bands that serve 2.34 and 2.46 GHz. With the oscillator as first changed for oxide stress (top tap 1.50 V), ss read 9.8 % there, because hot moves the top segment's edge down in VTUNE and the gain falls in the top 0.1 V of the reach.

| Change | ss |
|---|---|
| top tap 1.50 V, top segment 78 µm | 9.8 % |
| top segment 88 µm | 8.3 % |
| top tap 1.55 V, top segment 88 µm (now) | 6.9 % |

The higher tap keeps the top varactor's oxide at 1.86 V at ff.

| Corner | Bands | Flatness over the reachable window |
|---|---|---|
| tt | 6, 11 | 5.7 % |
| ss | 10, 14 | 6.9 % |
| ff | 1, 7 | 6.2 % |
| ss_cold | 9, 14 | 6.2 % |
| ss_passives_low | 2, 8 | 5.2 % |
| ff_passives_high | 9, 14 | 6.4 % |
| ff_hot_low | 3, 8 | 8.5 % |

## Status

Open at ff_hot_low (ff, 1.71 V, 100 °C, passives low), run once outside CI, where the top of the reach falls 8.5 % below the mean. Outside the reachable window the tilt is smaller than in the first cut. At ff, band 1 rises from 73 MHz/V at the bottom of the window to 82 MHz/V at the top.

A tap that tracks the varactor's flat-band voltage with temperature, for example one referenced to a diode-connected pfet, would remove the tilt. It has to keep the top gate under 1.95 V at ff, where such a tap is lowest.

## Runs

The first-cut figures came from the oscillator's former block deck with nine VTUNE points over each corner's window, bands 0, 8 and 15, on the schematic. The tables come from the osc bench at tt, ss and ff and, once outside CI, at the four crossed corners (kvco_flatness_pct, from six points a band), schematic.
