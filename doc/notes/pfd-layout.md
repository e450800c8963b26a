# PFD layout

The phase detector of circuits/pfd.sp is drawn by layout/pfd.tcl, a Magic script that places the kit's device generators and wires them with box, paint and via commands. `make layout` runs it and writes build/layout/pfd.gds, and signoff/pfd.toml signs the cell off on its own with the pfd_overlap row. The schematic has lost its estimated wire loads, since the extraction now supplies the wiring.

## Floorplan

Every transistor is one finger of the kit's generator, with devices wider than 5.04 um split into equal fingers. The p devices stand in one row above a routing channel and the n devices hang in one row below it. The VDD rail runs above the p row on a strip of n-taps inside one n-well, and the VSS rail runs below the n row on a strip of p-taps, which is the block's only substrate tie. The resistors and capacitors of the three delay cells lie below the VSS rail, each resistor as two 18 um segments of res_high_po (w = 0.35 um) in series and each capacitor as one 4.8 x 4.8 um cap_mim_m3_1.

From left to right the row holds these groups:

| Group | Contents |
|---|---|
| Left end | LIN latch and mode inverters, REFCK buffer, window delay and PWIN flop, arbiter, metastability filter and EARLY latch, dummy of AF's clock on refi |
| REF side | input buffer, REFCK tap, output pair (UP, UPB), UF, the three selectors on uq, clear-select NOR, clear inverter, reset NOR pair |
| Middle | HF on clrbu, its window tap, the window NAND on su1 and sd1, the PWIN clear tap and HF's dummy on clrbd |
| DIV side | the REF side mirrored |
| Right end | AF and the two halves of the delay D with D's dummy load |

Each column of the rows has three slots: the gate, the left strip and the right strip. A p and an n device share a column when their gates agree and no slot would carry two nets, and each column is turned so that it shares as many strips with its neighbours as it can. Neighbouring strips of one net are joined by a metal1 bar at their far ends, and a p and an n terminal in one slot by a metal2 vertical. Every other group of joined terminals reaches its net's metal3 track in the channel on a metal2 stub. Nets that do not overlap share a track, and nets longer than 60 um are kept on tracks of their own above the others. Strips on a supply go to their rail on metal1, and gates tied to a supply take their slot straight to the rail.

Ports are labelled in the top cell on their metal3 tracks, and VDD and VSS on their rails.

## Matched paths

The DIV side is the column list of the REF side, placed in mirror image about the middle of the block with every column turned over, and each of its nets takes the track of its mirror net. The REF-to-UP and DIV-to-DN paths, the selectors and the reset pairs are therefore drawn alike. Loads that the schematic balances with dummies are placed as mirror pairs as well: AF on divi at the right end faces its dummy on refi at the left end, and HF on clrbu faces its dummy on clrbd across the middle.

The match is not exact where the schematic itself differs between the sides. The window NAND sits on su1 and sd1, so those nets carry more wiring than their mirrors, and HF's three clear inputs reach further than the one dummy inverter on clrbd.

| Extracted wiring | REF side | DIV side |
|---|---|---|
| flop output (uq, dq) | 33.1 fF | 35.0 fF |
| own reset input (su1, sd2) | 21.4 fF | 13.6 fF |
| other reset input (su2, sd1) | 21.7 fF | 28.1 fF |
| reset (rstu, rstd) | 12.5 fF | 13.0 fF |
| clear (clrbu, clrbd) | 40.6 fF | 30.5 fF |
| flop node n2 | 17.0 fF | 16.8 fF |
| output (UP, DN) | 11.0 fF | 10.5 fF |

## Area

The cell measures 342.68 x 30.55 um, 10469 um2, as layout/png.py prints it (doc/layout_pfd.png).

## Results

The pfd bench (benches/bench_pfd.py) drives REF from 50 Ohm with 200 ps edges and DIV through the divider's own buffer, places DIV on REF at the pins, and loads UP, UPB, DN and DNB with the charge pump and its bias, which it includes from circuits/chargepump.sp and circuits/bias.sp. LIN is low and CP is held at (VDD - 0.1)/2. The first cycle measures the buffer's delay, and the overlap is the mean of the UP and DN widths over the last three of six cycles, which must agree within 2 ps.

| Corner | Schematic | Extracted layout | Limit |
|---|---|---|---|
| tt | 301.6 ps | 610.2 ps | 150 to 400 ps |
| ss | 391.5 ps | 762.1 ps | 150 to 400 ps |
| ff | 238.2 ps | 483.0 ps | 150 to 400 ps |

The extracted layout misses the row at every corner. The cause and the attempts are in the note on the drawn PFD's reset overlap. The extracted figures come from `signoff run signoff/pfd.toml` at commit 0aac5d0 (the same as `signoff sim` gave at 43f35cb), and the schematic figures from the same bench run standalone on circuits/pfd.sp without wire loads. The bench takes 55 to 73 CPU s a corner on the extraction and 56 to 70 CPU s on the schematic.

The extraction also slows REFCK. Its falling edge comes 0.84 ns after REF's at ss (0.29 ns in the schematic), which is later than the pump bench waits for it when it samples EARLY.
