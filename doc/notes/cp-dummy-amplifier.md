# Dummy buffer gain and the charge gain at the window top

## What failed

The first-cut dummy buffer was two five-transistor amplifiers in parallel with a closed-loop gain of about 0.94: the dummy node sat 26 mV above CP at 0.45 V and 22 mV below it at the window top at tt. The charge gain near zero width fell from 295 uA at VMID to 279 uA with CP preset to 1.25 V at tt.

## Cause

Each half had a gain of a few tens at best and only one of them works near each window edge. A dummy node that is away from CP makes both x nodes jump at every edge, which moves the zero-width offset with VTUNE. The fall of the gain at the window top was not traced to one device in the first cut. The series HOLD switches on the CP side took up to 0.1 V of the up source's headroom there, and the dummy error was largest there, but no run separated the two. The new block has neither, and its gain at 1.25 V is within 0.2 % of the gain at VMID.

## Fix

The amplifier is a folded cascode with an NMOS and a PMOS input pair, so one pair works at each window edge, followed by a common-source stage of 200 uA with Miller compensation (3 pF and about 1 k). It drives 20 pF of MIM on the dummy node.

| Corner | Open-loop gain over 0.45 V to VDD - 0.55 V | Unity gain | Phase margin |
|---|---|---|---|
| tt | 86 to 100 dB | 2.7 to 4.3 MHz | 80 to 84 deg |
| ss | 84 to 98 dB | 2.2 to 3.4 MHz | 81 to 84 deg |
| ff | 89 to 102 dB | 3.3 to 5.6 MHz | 78 to 83 deg |

With 60 uA drawn from the output, the margin stays above 73 degrees. The pump bench prints the smallest open-loop gain at 10 Hz over the three window points (amplifier_gain_min, 25,700 at tt).

| Charge gain near zero width, tt | First cut | Now |
|---|---|---|
| CP at 0.45 V | 300.2 uA | 297.3 uA |
| CP at VMID | 294.5 uA | 299.3 uA |
| CP at 1.25 V | 279.3 uA | 298.7 uA |

## Runs

The amplifier alone in open loop (closed at DC through a large inductor, 20 pF load) at tt, ss and ff, with 0 and +-60 uA drawn from its output. The first-cut gains come from the former pump block deck with the filter preset to each point, the new ones from the pump bench's gain figures at tt with CP held (schematic).
