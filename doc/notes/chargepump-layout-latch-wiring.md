# Drawn pump lost its linearity to the drivers' wiring

## What failed

The first extraction of the drawn charge pump read a departure from the straight line of 257 to 323 ps at tt (pump_linearity, limit 5 ps), against 1.25 to 1.95 ps for the schematic with the same drive. Every net on more than one track then ran to a metal3 column at the right edge, so the cross-coupled nets of the steering drivers (m_c, m_d, n_c, n_d) carried 195 to 205 fF of wiring against the 1 fF that the schematic had assumed. Short pulses no longer completed the make-before-break sequence.

Columns over the devices, the steering pairs placed beside the drivers and the fast tracks placed next to their rows brought these four nets to 29 to 34 fF, and the departure to 12.0, 12.0 and 13.8 ps at tt (CP at 0.45 V, VMID and 1.25 V).

## Cause

The latch nets decide when the dummy switch of each pair opens. With 30 fF on them the dummy switch opens late in the 250 ps pulse that the later of UP and DN always has, so a short pulse delivers less charge than the straight line through the long ones predicts. The curve then steps at zero offset (about 40 ps between the UP-leading and DN-leading branches at tt with the latch nets at 26 to 35 fF). Runs of the schematic, driven by the PFD's stage at its own size, with the extraction's wiring added as grounded capacitors isolated the four latch nets.

| Schematic at tt, 27 to 29 fF added on | Departure at 0.45 V, VMID, 1.25 V |
|---|---|
| m_c, m_d, n_c, n_d | 8.68, 7.29, 8.01 ps |
| gu_c, gu_d, gd_c, gd_d (switch gates) | 1.24, 2.40, 1.96 ps |
| hu_p, au_n, bu_n, ad_p, bd_p, hd_n (stack nodes) | 1.61, 1.30, 1.95 ps |
| x_up, x_dn (88 and 24 fF) | 1.82 ps at 0.45 V |

At ss the DN latch was the larger part: with the n_c and n_d loads removed the same run read 3.5 to 4.4 ps instead of 14 to 16 ps.

## Fix

The layout now keeps the latch nets inside the channel between the two driver rows. The PMOS driver row has its gates at the bottom, the latch nets leave both rows' drains by side risers, and the two rows share one track a net on a 2.4 um pitch offset by half, so that no stub from below meets one from above. The latch nets carry 18 to 25 fF, most of it beside and inside their own devices.

The rest came from the schematic. The devices that open the dummy switches (BUN1 for the up pair, BDP1 for the down pair) were widened until the sequence completes inside a 250 ps pulse at ss, and the stacks that close the CP switches were widened with them, so that the zero-width offset stays within the trim's reach.

| Device | Before | After |
|---|---|---|
| AUP1, AUP2 | 8 um | 12 um |
| AUP3 | 16 um | 24 um |
| BUN1 | 6 um | 36 um |
| BUN2 | 6 um | 9 um |
| ADN1, ADN2 | 4 um | 5 um |
| ADN3 | 8 um | 12 um |
| BDP1 | 12 um | 60 um |
| BDP2 | 12 um | 18 um |

| pump_linearity | Before | After |
|---|---|---|
| schematic, tt, ss, ff | 1.81, 2.06, 2.04 ps (ideal 40 ps ramps) | 1.86, 1.65, 2.30 ps |
| extracted, tt | 12.04, 12.03, 13.82 ps at the three CP levels | 2.71, 3.44, 2.16 ps |
| extracted, ss and ff | not run | 4.85 and 3.17 ps |

The before figures of the schematic are those of the last CI run, the extracted ones a layout with the latch nets at 29 to 34 fF. The after figures come from the final layout and the drive below.

The wider inputs load UP and DNB more (BUN1 and BDP1 are 36 and 60 um of gate), so the bench drives the pump from the PFD's output stage at four times its size. The PFD's own stage is sized for 25 fF of pump input and will need the same margin once both blocks are drawn.

## Attempts at ss

Each step below was a run of its own before the final sizes were found, at ss. The extracted runs are `signoff sim signoff/chargepump.toml chargepump --corner ss` on the drawn layout of that step. The others are runs of the bench on a copy of the schematic with the extraction's wiring on 20 nets as grounded capacitors, which read about 1 ps below the extraction because they leave out the coupling between the latch nets.

| Attempt | Departure at 0.45 V, VMID, 1.16 V | Zero-width offset at VMID |
|---|---|---|
| turn-on stacks 1.5 times wider, PFD stage at twice its size (extracted) | 13.30, 13.52, 15.35 ps | +3.8 ps |
| the same with the latch nets kept between the driver rows, PFD stage at four times its size (extracted) | 6.45, 6.88, 6.49 ps | +19.0 ps |
| every latch device 2 times wider | 5.16, 5.85, 6.36 ps | -11.7 ps |
| DN turn-on stacks 2 times wider | 3.72, 4.52, 4.42 ps | +88.4 ps |
| BDP1 at 36 um and BUN1 at 18 um (extracted) | 5.01, 6.22, 4.56 ps | +14.6 ps |
| BDP1 at 48 um and BUN1 at 27 um (extracted) | 4.51, 5.29, 3.65 ps | +10.6 ps |
| the same with ADN1 and ADN2 at 5 um (extracted) | 4.40, 5.03, 3.23 ps | +28.9 ps |
| BDP1 at 60 um and BUN1 at 36 um, ADN1 and ADN2 at 5 um (extracted, final) | 4.16, 4.85, 3.25 ps | +17.1 ps |

Widening the devices that end the pulse instead (BUP, AUN, BDN, ADP at twice their width) made the departure worse, 32 to 52 ps at ss, and was dropped.

## Runs

`signoff sim signoff/chargepump.toml chargepump --corner tt` on the extraction for the figures under What failed, standalone runs of `benches/pll_bench.py chargepump` on copies of the schematic for the tables, and `signoff run signoff/chargepump.toml` for the final figures in the drawn pump's note.
