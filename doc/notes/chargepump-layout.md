# Charge pump layout

The charge pump (cell chargepump of circuits/chargepump.sp, with its dummy amplifier chargepump_amp drawn flat inside it) is drawn by layout/chargepump.tcl. The script places the kit's Magic device generators one finger at a time and wires them with explicit paint commands. You build build/layout/chargepump.gds with `make layout` and check it with `signoff run signoff/chargepump.toml`. The script prints the matching maps and the position of each row as it runs.

![Charge pump layout](../layout_chargepump.png)

The picture shows the drawn GDS from `make layout`, rendered by `make layout-png`. The cell measures 189.85 um by 467.90 um, 88,831 um² (also the area figure of the signoff run below).

## Floorplan

Rows of devices are stacked from bottom to top. Each row's sources and drains drop to metal2 tracks in the channel below it, and its gates and its well or substrate tap rise to tracks in the channel above. A net on more than one track gets a metal3 column over its own devices. VDD, VSS, the dummy node and the compensation node run in columns at the right edge. Every port is labelled on metal3 at the top of its column.

| Row | Contents |
|---|---|
| resistors and capacitors | Rref and the scale branches as 15 straight res_high_po segments of 104 um in series (1, 2, 4 and 8 for Rref, RS2, RS1, RS0), RZ, the ten 2 pF units of the dummy capacitor on one VSS bottom plate with their top plates joined on metal5, and the 3 pF compensation capacitor apart |
| ampn | the amplifier's NMOS, its input pair, the 4 output fingers, the static HOLD, LIN and trim inverters |
| ampp | the amplifier's PMOS, its input pair, the 40 fingers of MP5, the static inverters |
| down | the down unit array |
| switch | the NMOS steering pair, the NMOS cascodes, the Rref loop and bias, the scale switches |
| logicn, logicp | the make-before-break drivers of both pairs |
| cascode | the PMOS steering pair, the PMOS cascodes, the trim and LIN switches, the Rref loads |
| up0 to up5 | the up unit array |

The drivers sit between the two steering pairs. Their latch nets (m_c, m_d, n_c, n_d) never leave the channel between the two driver rows: the PMOS driver row has its gates at the bottom, the latch nets leave the drains by side risers, and both rows use a 2.4 um pitch offset by half a pitch, so that every net in that channel has one track. The note on the drivers' wiring gives the reason.

## Matching

Every unit is a 6/2 (up) or 9/3 (down) finger of its own. Dummies are shorted to their rail and are dropped by LVS.

| Array | Devices | Order |
|---|---|---|
| up units | M0 (A), M0L (B), MP1 (C), MP2 (D), MUP (U), MUT0 to MUT4 (0 to 4), MUL (L), 252 units | six rows of 42, common centroid, one dummy at each row end |
| down units | MDN (E), MND (F), MN2 (G), 37 units | one row, symmetric about MN2, one dummy at each end |
| PMOS steering pair | MSUC, MSUD, two fingers each | dummy, C, D, D, C, dummy |
| NMOS steering pair | MSDC, MSDD, two fingers each | dummy, C, D, D, C, dummy |
| amplifier NMOS inputs | MN1A, MN1B, two LVT fingers each | dummy, A, B, B, A, dummy |
| amplifier PMOS inputs | MP1A, MP1B, two LVT fingers each | dummy, A, B, B, A, dummy |

In the unit arrays every device's units come in pairs placed point-symmetrically about the array's centre, handed out from the centre outwards by the largest share still owed, so each device has its centroid at the centre and sees the same gradient. The odd units of MP2 and MUT0 share the centre pair. The maps, bottom row first, with x for a dummy:

```
x CU3ALAUCU4ACAUBUBL2UBUUUUUUULUUUUUU2UUUUUU x
x BUCUCUUAUBU4UACDCAUUCU4UUUUUU3U1ULU4UUUU4U x
x AUBUBUBUCUBUCUAU3UBADUUULU4U4UUUUU3UDU4ULU x
x ULU4UDU3UUUUU4U4ULUUU0ABU3UAUCUBUCUBUBUBUA x
x U4UUUU4ULU1U3UUUUUU4UCUUACDCAU4UBUAUUCUCUB x
x UUUUUU2UUUUUULUUUUUUUBU2LBUBUACA4UCUALA3UC x

x EEEEFEEEEEEEEFEEEEGEEEEFEEEEEEEEFEEEE x
```

## Results

The figures below are from `signoff run signoff/chargepump.toml` (extracted) and `signoff sim signoff/chargepump.toml chargepump --schematic` at each corner (schematic), both with the final sizes. The bench drives UP, UPB, DN and DNB from the PFD's output stage at four times its size.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| pump_linearity, largest departure (limit 5 ps) | 1.86 ps | 3.44 ps | 1.65 ps | 4.85 ps | 2.30 ps | 3.17 ps |
| departure at 0.45 V, VMID, VDD - 0.55 V | 1.04, 1.02, 1.86 ps | 2.71, 3.44, 2.16 ps | 1.25, 1.21, 1.65 ps | 4.16, 4.85, 3.25 ps | 0.78, 1.05, 2.30 ps | 2.24, 3.17, 2.34 ps |
| pump gain at VMID | 300.3 uA | 300.6 uA | 243.0 uA | 244.1 uA | 375.9 uA | 376.1 uA |
| zero-width offset at VMID | -12.8 ps | +3.1 ps | -5.7 ps | +17.0 ps | -8.0 ps | +6.3 ps |
| dummy amplifier's open-loop gain, smallest | 21115 | 21342 | 16734 | 16972 | 22292 | 22384 |
| drive edge at the pump's pins, 10 to 90 % | 37.0 ps | 40.8 ps | 46.5 ps | 50.7 ps | 29.4 ps | 31.8 ps |
| CPU time of the bench | 27 s | 272 s | 24 s | 242 s | 34 s | 268 s |

The same run found no DRC error in the kit's KLayout deck or in Magic's full rules, and netgen matched the extraction to the schematic uniquely. The dummy amplifier's gain is read with its loop opened inside the pump, on the schematic's subcircuit or on the two input pairs of the flat extraction, so the figure is the same kind on both.

The pump at ss has the least margin. The note on the drivers' wiring gives the sizes that got it there and the runs that led to them.

The extracted netlist holds about 900 wiring capacitors, so one corner of the bench takes about 250 CPU s against 30 s for the schematic.
