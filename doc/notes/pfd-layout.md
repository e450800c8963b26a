# PFD layout

The phase detector of circuits/pfd.sp is drawn by layout/pfd.tcl, a Magic script that places the kit's device generators and wires them with box, paint and via commands. `make layout` runs it and writes build/layout/pfd.gds, and signoff/pfd.toml signs the cell off on its own with the pfd_overlap row. The schematic has no estimated wire loads, since the extraction supplies the wiring.

## Floorplan

The block is three rows of devices stacked from the top down. Each row is built the same way. Its p devices stand above a routing channel of metal3 tracks, its n devices hang below it, a VDD rail on n-taps runs along the top of its n-well and a VSS rail on p-taps runs along its bottom. Every transistor is one finger of the kit's generator, and devices wider than 5.04 um are split into equal fingers. A metal2 strap at the left end joins the three VDD rails and one at the right end joins the three VSS rails. The resistors and capacitors of the three delay cells lie below the bottom row's VSS rail, each resistor as two segments of res_high_po (w = 0.35 um) in series and each capacitor as one 4.8 x 4.8 um cap_mim_m3_1. The segments are 15.7 um in the window delay, and 12.95 and 18.45 um in the two halves of D, so that EARLY's threshold sits at the linear mode's null (see the notes on EARLY's threshold on the extracted PFD and on the trim range of the mismatch samples).

| Row | Left of the middle | Middle | Right of the middle |
|---|---|---|---|
| Top | LIN latch and mode inverters, REFCK buffer, arbiter, metastability filter, EARLY latch, REF input buffer, output pair (UP, UPB), arbiter selector on uq | PWIN clock tap and its dummy, HF, HF's dummies on rstd and clrbd | the REF side mirrored |
| Loop | UF, clear inverter, AF clear NOR, the two selectors on uq, reset NOR pair | window NAND on su1 and sd1, its dummy on sd2 and su2 | the REF side mirrored |
| Bottom | dummy of AF's clock on refi, window delay, PWIN flop | | AF, the two halves of the delay D, D's dummy load |

The loop row holds the whole reset loop of both flops, so uq, su1, sd1 and rstu (and their DIV twins) stay inside one channel. Within each side the flop's output stage faces the selectors, and the selector that feeds the other side's NOR pair sits next to the middle, because that net crosses it.

Each column of a row has three slots: the gate, the left strip and the right strip. A p and an n device share a column when their gates agree and no slot would carry two nets, and each column is turned so that it shares as many strips with its neighbours as it can. Neighbouring strips of one net are joined by a metal1 bar, and a p and an n terminal in one slot by a metal2 vertical. Every other group of joined terminals reaches its net's metal3 track on a metal2 stub. Nets that do not overlap share a track. A net used in more than one row has a track in each and a metal4 riser between them, placed where those tracks overlap and kept 0.8 um from any other riser. Strips on a supply go to their rail on metal1, and gates tied to a supply take their slot straight to the rail.

Ports are labelled in the top cell on their metal3 tracks, and VDD and VSS on the top row's rails.

## Matched paths

In the top and loop rows the DIV side is the column list of the REF side, placed in mirror image about the middle with every column turned over, and each of its nets takes the track of its mirror net. The REF-to-UP and DIV-to-DN paths, the selectors and the reset pairs are therefore drawn alike. Loads that the schematic balances with dummies are placed as mirror pairs as well. HF on rstu and clrbu faces its dummies on rstd and clrbd across the middle of the top row. AF on divi at the right of the bottom row is balanced by its dummy on refi at the left.

The match is not exact where the schematic itself differs between the sides. The window NAND sits on su1 and sd1, and its minimum dummy on sd2 and su2 brings sd2 to the middle on wiring of its own. HF's three clear inputs reach further than the one dummy inverter on clrbd.

| Extracted wiring | REF side | DIV side |
|---|---|---|
| flop output (uq, dq) | 29.2 fF | 29.2 fF |
| own reset input (su1, sd2) | 15.8 fF | 16.8 fF |
| other reset input (su2, sd1) | 15.1 fF | 15.3 fF |
| reset (rstu, rstd) | 25.8 fF | 24.3 fF |
| clear (clrbu, clrbd) | 30.8 fF | 24.6 fF |
| flop node n2 | 15.2 fF | 14.3 fF |
| output (UP, DN) | 9.3 fF | 8.9 fF |

Each figure is the sum of the extracted capacitances on the net. About 1 to 1.5 fF of it comes with every terminal that a net reaches (the generator's contacts, the via stack and the pad), since even a net between two neighbouring columns (xuo_qn) carries 3.4 fF. The loop nets reach many terminals each, so a few fF a net is out of reach for this style of drawing. The reset loop of one flop (uq, su1 or sd1, rstu) carries about 70 fF, against about 130 fF on the five nets of the former one-row layout's loop. clrbu and n2 are no longer in the loop (see the note on the drawn PFD's reset overlap).

## Area

The cell measures 163.83 x 68.17 um, 11168 um2, as layout/png.py prints it (doc/layout_pfd.png). The bottom row is not centred under the others. Centring it saved 13% of the area but made divi carry 8.7 fF more wiring than refi, which cut DN 41 ps shorter than UP at ss.

## Results

The pfd bench (benches/bench_pfd.py) drives REF from 50 Ohm with 200 ps edges and DIV through the divider's own buffer, places DIV on REF at the pins, and loads UP, UPB, DN and DNB with the charge pump and its bias, which it includes from circuits/chargepump.sp and circuits/bias.sp. LIN is low and CP is held at (VDD - 0.1)/2. The first cycle measures the buffer's delay, and the overlap is the mean of the UP and DN widths over the last three of six cycles, which must agree within 2 ps. The bench also prints REFCK's fall after REF's falling edge at the pins (refck_ns), the latest over the same cycles.

| Corner | Overlap, schematic | Overlap, extracted | UP less DN, extracted | REFCK, extracted | Limit on the overlap |
|---|---|---|---|---|---|
| tt | 123.8 ps | 266.3 ps | -11.5 ps | 0.336 ns | 150 to 400 ps |
| ss | 164.6 ps | 344.9 ps | -10.7 ps | 0.425 ns | 150 to 400 ps |
| ff | 90.7 ps | 203.3 ps | -10.1 ps | 0.271 ns | 150 to 400 ps |

The extracted figures come from `signoff run signoff/pfd.toml` at commit 967d380, and the schematic figures from the same bench run standalone on circuits/pfd.sp of that commit without wire loads. The schematic alone stays under 150 ps at tt and ff, because the reset loop is sized for the wiring of this layout. Benches that include the PFD therefore simulate its extraction, through the layout key of its cell in signoff/pll.toml. DN runs about 11 ps longer than UP at every corner, because the window NAND's dummy brings sd2 to the middle of the loop row (see the note on PWIN on the extracted PFD). The bench takes 52 to 69 CPU s a corner on the extraction.

## In the loop

The cell pfd of signoff/pll.toml carries the layout key, so the pump, gain, model and loop benches simulate the PFD's extraction beside the drawn pump's merged extraction. The other blocks are schematics.

| Bench and figure | tt | ss | ff | Row |
|---|---|---|---|---|
| pump: spe_ps after the trim search (code) | 0.53 ps (15) | 8.14 ps (16) | 4.15 ps (16) | at most 25 ps |
| pump: ref_spur_dbc | -51.9 dBc | -51.4 dBc | -52.8 dBc | at most -45 dBc |
| pump: departure of the post-trim curve from its line | 1.01 ps | 1.33 ps | 3.59 ps | |
| gain: bw_mhz, worst and range | 1.19 (1.01 to 1.19) MHz | 1.09 (1.01 to 1.09) MHz | | 0.75 to 1.25 MHz |
| gain: pm_deg | 61.1° | 58.0° | | at least 55° |
| loop: locked, model_err_pct | 1, 3.71 % | 1, 4.96 % | | 1, at most 20 % |
| loop: ten cycles' correction of a 197 ps step, transistors and model | -70.1 and -66.0 ps | -65.4 and -53.9 ps | | same sign |
| model: frac_spur_dbc | | -50.8 dBc | | at most -45 dBc |

The gain bench measures the pump's gain with LIN low over ±150 ps about REF on DIV, and on the extraction it reads 356 and 368 µA at tt and 298 and 296 µA at ss, against slopes of 313 and 254 µA of the pump bench's curve with LIN high, in which the loop runs. In the last CI run that held the schematics of both the former PFD and the pump (commit b52047b), the gain bench read 317 and 307 µA and 0.91 to 1.01 MHz at tt. No run here has found why the tri-state gain now reads higher than the linear slope.

The figures come from `signoff sim signoff/pll.toml BENCH --corner C` (pump with `--samples 0`) at commit 967d380 (pump at tt and ff, gain at tt) and 78a2d2d (the rest). The pump bench took 851, 637 and 787 CPU s, the gain bench 170 and 138 CPU s, the loop bench 1858 and 1730 CPU s at tt and ss and the model bench 366 CPU s at ss.
