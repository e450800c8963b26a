# Oscillator Kvco tilt at ff

## What failed

Kvco is flat at tt and ss but tilts at ff. The loop table of the Odis-Requant architecture asks for Kvco flat within ±8 % over the window. At ff the lowest 0.11 V of the window (0.45 V to 0.56 V) has 15 % less gain than the mean, and the top step about 8 % more.

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | ±4.8 % | ±6.0 % | ±16.5 % |
| 8 | ±4.2 % | ±5.0 % | ±15.3 % |
| 15 | ±3.5 % | ±5.9 % | ±12.9 % |

These are the largest departures of the eight step gains from the mean gain over the whole window (0.45 V to VDD - 0.55 V).

## Cause

The accumulation edge of the varactor moves with temperature. With all three segments on one 0.85 V tap (scaled with VDD), the tuning gain peaks near VTUNE 0.4 V at ss (100 C), 0.7 V at tt and 0.9 V at ff (-40 C). The bias ladder is a resistor divider of VDD, so it follows the supply but not this shift.

## What was tried

The bottom tap was lowered from 0.35 V to 0.25 V to reach further down at ff. In band 7 the lowest ff step stayed at 64 MHz/V (against 66 MHz/V before) while tt worsened to ±8.4 %, so the tap went back to 0.35 V.

## Status

Open. Within the reach of a band search landing (VMID ± 0.27 V, about ±20 MHz) the gain stays within ±5 % at every corner, because the tilt is confined to the bottom of the window. A tap that tracks the varactor's flat-band voltage with temperature, for example one referenced to a diode-connected pfet, is the next step.

## Runs

benches/blocks/vco.sp through vco_sweep.py with nine VTUNE points over each corner's window, bands 0, 8 and 15, on the schematic. The single-tap curves used the same deck, band 7, with the ladder altered so that all three segments shared one tap.
