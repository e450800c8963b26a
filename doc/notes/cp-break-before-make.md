# Pump steering broke before it made

## What failed

In the first cut each steering pair was driven straight from UP and UPB (or DN and DNB), which cross at mid-supply. With the switch thresholds well away from mid-supply, both switches of a pair were off for a moment at every edge: x_up jumped by 181 mV and x_dn dropped by 152 mV. With UP and DN driven as the pump's linearity row drives them (CP held, 40 ps edges, S = 4, T = 16), the charge per cycle departed from its least-squares line over -1 to 1 ns by 14.8 ps at CP = 0.45 V, 13.3 ps at VMID and 39.5 ps at 1.25 V, and the gains for UP-leading and DN-leading offsets differed by 3.4 %, 3.6 % and 12.8 %.

## Cause

Two things added up. The break itself made the x nodes jump at each edge. The larger part came from the dummy node: during an offset only one source is steered to CP, so the other's whole current went into the 1 pF dummy capacitor, which moved by about 175 mV over 1 ns, far faster than the dummy buffer could follow. At the next edge the x node of the late pair jumped from the dummy node to CP and traded that charge with CP, in proportion to the offset and on one side only.

## Fix

Each pair is now driven by cross-coupled gates: the CP switch closes one gate delay before the dummy switch opens, and the dummy switch closes before the CP switch opens at the end. HOLD acts inside those gates, so the HOLD switches and their copies in the dummy paths are gone. The dummy node has 20 pF and a two-stage amplifier (see the note on the dummy amplifier), so an unpaired 1 ns pulse moves it by about 12 mV. The NMOS steering switches are narrow (see the note on the dummy node and the steering switches).

| Figure at tt, CP held, linearity row drive | First cut | Now |
|---|---|---|
| departure at CP = 0.45 V | 14.8 ps | 0.34 ps |
| departure at VMID | 13.3 ps | 0.89 ps |
| departure at 1.25 V | 39.5 ps | 1.52 ps |
| x_up, x_dn excursion at an edge, VMID | +181 mV, -152 mV | -62 mV, +62 mV |

## Runs

The first cut and the final block with UP and DN from ideal pulses as the linearity row drives them, CP held at each window point, at tt (schematic). The final figures are the pump bench's drive_nonlinearity figures at tt.
