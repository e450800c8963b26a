# Dummy node and wide steering switches

## What failed

With make-before-break drive, 20 pF on the dummy node and 32 um LVT NMOS steering switches, the charge curve with CP held at 0.45 V departed 7.2 ps from its line at tt and 8.7 ps at ff. The gain for UP-leading offsets was 2.6 % below that for DN-leading offsets. At VMID and at the top of the window the departure was 3.1 ps and 1.1 ps.

## Cause

During an UP-leading offset the down current is drawn from the dummy node alone, which falls by about 12 mV over 1 ns. When DN arrives, both switches of the down pair are on for about 60 ps. At low CP those switches are deep in triode (about 70 Ohm each, 20 mV across them), so the 12 mV between CP and the dummy node drove about 90 uA through the pair for the whole overlap. Splitting the current of each switch showed 17 to 21 fC more through the down CP switch at +1 ns than at zero offset, with nothing changed at -1 ns.

## Fix

The NMOS steering switches are 6 um standard devices. Their higher resistance at low CP cuts the current through the pair during the overlap, and at the top of the window they saturate, which costs nothing because the down cascode keeps ample headroom there. The same split at +1 ns now shows 2.7 to 3.5 fC, and the departure at 0.45 V is 0.34 ps at tt and 0.70 ps at ff. The PMOS switches cannot shrink as far, because the up source needs their low drop at the window top; at 16 um they leave a 0.5 to 0.9 % asymmetry there, and departures of 1.5 to 1.9 ps at VDD - 0.55 V.

## Runs

The pump with ideal UP and DN pulses (the linearity row's drive) and CP held at 0.45 V, VMID and VDD - 0.55 V at tt and ff, with 0-V sources in series with each steering switch to split the charge (schematic).
