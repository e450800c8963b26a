# Odis-Requant

Odis-Requant is a fractional-N clock synthesiser IP on SKY130 (sky130A). It makes 2.34 to 2.46 GHz from a 100 MHz reference, as the sampling clock of a high-speed data converter, from 1.8 V ±5 % over -40 to 100 °C. It is a type-II charge-pump loop with a 1 MHz bandwidth. Its divider is driven by a second-order successive requantizer in place of a delta-sigma modulator, so that the running sums t[n] and t²[n] of the quantization error carry no spurs for the pump's mismatch to turn into tones.

```
 REF ──► pfd ──UP/DN──► chargepump ──CP──► loopfilter ──VTUNE──► vco ══TP/TN══► cmlbuf ══► OUTP/OUTN
          ▲   │ EARLY, PWIN, REFCK  ▲ T, S, HOLD, LIN             ▲ B         ║  (coil outside)
          │   ▼                     │                            │           ║
          │  logic ─────────────────┴────────────────────────────┘           ║
          │   │ P = N - 16                                                   ║
          └─DIV ◄─────────────────── mmd (16 to 31) ◄════════════════════════╝
```

The logic acquires lock with the PFD in its tri-state mode. Once the lock detector declares lock, it raises LIN and the PFD enters its linear mode, in which DN runs from DIV to REF and UP from REF to DIV delayed by D, so both currents act in every cycle and the pump's charge is a straight line in the phase whatever the mismatch of its currents. The loop then sits with REF near DIV + D/2, outside the span of T_vco·t[n], and the trim centres the pump's null there. This is the charge-pump linearisation of "Second and Third-Order Successive Requantizers for Spurious Tone Reduction in Low-Noise Fractional-N PLLs" (E. Familier and I. Galton, section "Charge Pump Linearization"), with D made inside the PFD instead of by a second divider output.

## Results

Each row of the specification, with its figure at tt, ss and ff, from one CI run on a clean clone with an empty HOME (`make test` at commit 00b5a99), which runs each bench through `signoff run` on signoff/pll.toml, signoff/pfd.toml and signoff/chargepump.toml. The PFD and the charge pump are simulated from their extracted layouts in every bench that holds them (pump, gain, model, charge pump, PFD and loop benches). Every other block is a schematic. "Model" figures are estimates of the loop model (model/loop.py, model/noise.py) with parameters measured on the circuits at the same corner. The bandwidth column gives the range over the words and both ends of the window that the gain bench prints while it runs.

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| range_low | f_min ≤ 2.34 GHz | 2.186 | 2.097 | 2.283 | osc bench, schematic |
| range_high | f_max ≥ 2.46 GHz | 2.609 | 2.512 | 2.712 | osc bench, schematic |
| band_overlap | ≥ 1/3 of a band | 0.63 | 0.58 | 0.67 | osc bench, schematic |
| bandwidth | 0.75 to 1.25 MHz | 1.00 to 1.19 | 1.00 to 1.08 | 1.08 to 1.22 | gain bench, open-loop unity-gain frequency (AC of the filter with the oscillator's input, pump gain measured on the extracted PFD and pump, Kvco), worst over the words and both ends of the window |
| phase_margin | ≥ 55° | 61.1 | 58.1 | 61.3 | gain bench, as above |
| ref_spur | ≤ -45 dBc | -52.0 | -51.7 | -53.0 | pump bench, PFD in its linear mode, extracted PFD and pump |
| static_phase_error | ≤ 25 ps | 4.80 | 3.06 | 1.78 | pump bench after the trim search (codes 15, 15, 17), linear mode, extracted PFD and pump; measured from EARLY's threshold, the lock point that the trim centres; REF settles about D/2 after DIV by design |
| static_phase_error_mismatch | ≤ 25 ps, 10 samples | 0.96 to 5.56 | 1.38 to 8.34 | 2.32 to 6.39 | pump bench, ten fixed-seed samples at each corner, extracted PFD and pump, on codes 9 to 20 of 0 to 31; measured from EARLY's threshold, the lock point that the trim centres; REF settles about D/2 after DIV by design |
| frac_spur | ≤ -45 dBc | -51.3 | -50.9 | -51.5 | model bench, 64 words at 1 kHz resolution, the corner's post-trim linear-mode curve of the extracted PFD and pump in the loop model |
| frac_spur_stretch | ≤ -55 dBc (stretch) | -51.3 | -50.9 | -51.5 | same run; not met |
| jitter | ≤ 1.5 ps at tt | 6.97 | | | model bench, estimate by source; out of reach (open list) |
| jitter_sr3 | ≤ 1.5 ps (stretch) | not built | | | open list |
| lock_time | ≤ 25 µs | 15.13 | 15.93 | 15.76 | model bench: the RTL sequencer and band search around the loop model from reset release |
| power | ≤ 90 mW at tt | 22.3 | 20.9 | 23.7 | loop bench, ten transistor cycles, extracted PFD and pump, the rest schematic |
| lock_typical, locked | lock at every corner | 1 | 1 | 1 | loop bench, settling run and ten transistor cycles, as above |
| model_agreement | ≤ 20 % | 3.8 | 4.8 | 4.6 | loop bench, loop model against the settling run on the same moduli |
| divider | 0 miscounts | 0 | 0 | 0 | divider bench, 1.9 and 2.9 GHz, moduli 16 to 31 and a random sequence, schematic |
| output_swing | ≥ 600 mVpp | 1075 | 1177 | 950 | outbuf bench, 2.46 GHz into 200 fF, schematic |
| oscillator_oxide (own row) | ≤ 1.95 V | 1.823 | 1.730 | 1.916 | osc bench, every band and the VTUNE window, schematic |
| pfd_overlap | 150 to 400 ps | 268.8 | 348.2 | 205.1 | PFD bench (signoff/pfd.toml), the pump's switch inputs as load, extracted |
| pump_linearity | ≤ 5 ps | 3.40 | 4.49 | 3.33 | charge pump bench (signoff/chargepump.toml and signoff/pll.toml), merged extraction |
| requantizer_bit_exact | 0 | 0 | | | logic bench (RTL in Verilator against model/requant.py) |
| requantizer_sum | 0 | 0 of 1197 periods | | | logic bench |
| requantizer_range | ≤ 4 | 4 | | | logic bench |
| t_spurs, t2_spurs | ≤ 6 dB | 3.49, 3.46 | | | logic bench, model/spectra.py |
| t2_spurs_control | ≥ 6 dB | 63 | | | logic bench, dithered second-order delta-sigma modulator |
| s_spurs, t3_spurs | ≤ 6 dB (stretch) | 3.49, 3.51 | | | logic bench |
| control_bench | 0 failures | 0 | | | logic bench, the RTL in Icarus around the loop model |
| reset_unknowns | 0 | 0 | | | logic bench, Icarus reset test with DIV stopped |
| route_violations and slack rows | | not built | | | open list (the logic's flow script) |

The logic rows run once, since no transistor corner bears on RTL simulation. The three planted faults of signoff/pll.toml (the filter's C2, the pump's dummy amplifier and the requantizer's parity) and the PFD's reset via in signoff/pfd.toml were each caught in the same run.

### Schematic against extraction

The pump and loop benches on the schematics of the PFD and pump (estimated wire loads, CI run at commit b52047b) and on the drawn blocks' extractions (CI run at commit 00b5a99). The PFD's sizes changed between the two runs, because the drawn PFD is sized for its wiring (see the notes on the PFD layout).

| Figure | tt, schematic | tt, extracted | ss, schematic | ss, extracted | ff, schematic | ff, extracted |
|---|---|---|---|---|---|---|
| pump: spe_ps (trim code) | 1.96 (14) | 4.80 (15) | 9.08 (16) | 3.06 (15) | 3.66 (10) | 1.78 (17) |
| pump: ref_spur_dbc | -52.5 | -52.0 | -51.7 | -51.7 | -53.7 | -53.0 |
| pump: curve departure over ±1 ns (ps) | 1.11 | 1.18 | 1.49 | 1.67 | 5.22 | 4.11 |
| pump: curve slope (µA) | 313.0 | 313.5 | 254.8 | 253.7 | 385.3 | 395.9 |
| pump: settled offset with LIN high (ns) | -1.857 | -1.849 | -2.580 | -2.483 | -1.309 | -1.330 |
| pump: tri-state reset overlap (ps) | 304.7 | 256.3 | 394.0 | 340.0 | 242.0 | 197.6 |
| loop: settle_us | 3.47 | 3.48 | 3.45 | 3.51 | 3.42 | 3.46 |
| loop: model_err_pct | 2.53 | 3.79 | 3.47 | 4.83 | 3.89 | 4.62 |
| loop: ten cycles' correction, transistors and model (ps) | -31.5, -66.3 | -66.4, -66.9 | -40.8, -54.7 | -67.0, -56.2 | -23.7, -63.4 | -51.2, -65.9 |
| loop: power_mw | 21.7 | 22.3 | 20.4 | 20.9 | 23.1 | 23.7 |
| gain: bw_mhz, worst | 0.91 | 1.19 | 0.87 | 1.08 | 0.91 | 1.22 |

The ten cycles' corrections of the extracted run also come from a mended bench, which starts the model from the filter's voltages before the cycle's pulses (see the note on the ten transistor cycles with the drawn pump at ss), so that row compares benches as well as netlists. The gain bench measures the pump's gain with LIN low about REF on DIV, where the drawn PFD gives 353 and 367 µA at tt against the linear-mode slope of 313 µA, so the bandwidth reads about 0.2 to 0.3 MHz higher than on the schematics. No run has yet found why the tri-state gain now exceeds the linear slope.

## Crossed corners

Each block's shortest bench has run once outside CI at the four crossed corners of benches/corners.toml: ss_cold (ss, 1.71 V, -40 °C, passives high), ff_hot_low (ff, 1.71 V, 100 °C, passives low), ss_passives_low and ff_passives_high. The gain bench read the following there (schematic, `benches/pll_bench.py gain --corner C` outside signoff at commit 52d6284):

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| bw_mhz (worst) | 0.864 | 0.850 | 0.873 | 0.916 |
| largest crossover (MHz) | 0.981 | 0.967 | 0.982 | 1.076 |
| pm_deg | 61.3 | 61.9 | 61.6 | 60.3 |

The pump bench ran at all four crossed corners in the linear mode (schematic; `benches/pll_bench.py pump --corner C` outside signoff, ss_cold and ff_hot_low at commit 4ee3679, the other two at d7b4057):

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| spe_ps | 4.04 | 2.10 | 6.01 | 2.19 |
| ref_spur_dbc | -51.2 | -51.4 | -50.2 | -53.9 |
| curve departure over ±1 ns (ps) | 1.15 | 7.94 | 5.39 | 1.17 |
| tri-state reset overlap (ps) | 372 | 312 | 394 | 241 |
| amplifier gain, least over the window | 24,206 | 19,516 | 16,081 | 28,332 |

The oscillator, divider and buffer benches ran at all four crossed corners, and the pump bench in its tri-state mode, before the PFD's linear mode was added. They failed first at ss_cold (oscillator start-up, the bias block's second operating point) and ss_passives_low (divider), and each failure was mended and is described in its note under doc/notes. Still open: Kvco flatness at ff_hot_low (8.5 % against ±8 %), and the linear-mode curve's departure wherever the passives are low (5.22 ps at ff, 7.94 ps at ff_hot_low and 5.39 ps at ss_passives_low) against the drawn pump's 5 ps. With nominal or high passives it departs 1.1 to 1.5 ps.

## Set-up

You need these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on signoff/pending. |
| ngspice 45 with XSPICE d_cosim and its Icarus link (ivlng) | Circuit simulation, with the requantizer as RTL inside the loop bench |
| Icarus Verilog 13 | The logic around the loop model (control bench) and the RTL tests |
| Verilator 5 | The requantizer against its Python reference over long runs (logic bench), and lint |
| Yosys with read_slang | Synthesis of the logic onto sky130_fd_sc_hd in the unit tests |
| Magic 8.3 and netgen 1.5 | The PFD's and pump's layouts from their scripts, and (through `signoff`) their DRC, extraction and LVS |
| KLayout's Python module in `$PYTHON_EXE` | Pictures and areas of the layouts |
| sky130A under `$PDK_ROOT` | Device models (libs.tech/combined) and the standard cells |
| Python 3.11 | Benches, measurements and the model; `make` installs numpy, scipy, numba, python-control, pytest and cocotb in build/venv |

| Command | What it runs |
|---|---|
| `make` | The loop bench at tt, standalone, and prints its figures (`make CORNER=ss` for another corner) |
| `make bench BENCH=pump CORNER=ss` | One bench at one corner through `signoff sim` |
| `make test` | What CI runs: the unit tests, the layouts, `signoff run` on signoff/chargepump.toml, signoff/pfd.toml and signoff/pll.toml, and the open list |
| `make layout` | The drawn blocks from their Magic scripts into build/layout, and the pump's extraction with its units merged |
| `make layout-png` | A picture of each drawn block under doc/ (doc/layout_pfd.png, doc/layout_chargepump.png), with its area |
| `make control-full` | The control bench at full length (R4 for 2 ms after lock, R5 in 1 MHz steps), about 10 CPU minutes |
| `make loop-full` | The whole transistor loop for 5.5 µs at tt, about 3 CPU hours |

The last CI run (`make test` on a clean clone with an empty HOME, 8 cores, at commit 00b5a99) passed in 28 min 30 s of wall time and 121.5 CPU minutes, with signoff/chargepump.toml and signoff/pfd.toml signed off and signoff/pll.toml open only on the rows of the open list. The loop bench took 2240 CPU s (669, 607 and 964 s at tt, ss and ff), the pump bench 3179 s (277, 247 and 286 s for the nominal runs and 57 to 108 s for each of its thirty mismatch samples) and the model bench 449 s. The host of that run was much faster than the one before: the loop bench did about the same work in 2240 CPU s that took 6498 s at commit 45cd71f. A host as slow as that one would take CI to about 350 CPU minutes, well over the 150 that let a 2-core machine finish within CI's 120 minutes. Compare time points and iterations rather than CPU seconds of one run (see the note on CI's CPU time).

A bench prints each figure as `name = value` in the unit of its row, and its CPU time as `cpu_s`. Each run works in its own folder under build/, and no bench reads another's results.

## Benches

Each bench is a sub-command of `benches/pll_bench.py` and a command bench of signoff/pll.toml (the PFD bench of signoff/pfd.toml), run at tt, ss and ff (the logic bench once). A bench builds its own decks from $SIGNOFF_HEADER and circuits/, runs ngspice with one thread in its own folder, and shares no results with another bench.

| Bench | What it runs | Figures |
|---|---|---|
| osc | The oscillator with its bias, first divider cell and output buffer, VTUNE through the filter: every band at six VTUNE points, start-up loop gain in band 0, oxide and junction voltages | f_min_ghz, f_max_ghz, overlap_min, V and Kvco of every band, kvco_flatness_pct, vox_max_v, startup_gain |
| gain | AC run of the filter with the oscillator's VTUNE input, pump gain from a transient of the pump, Kvco of the bands that cover each word | bw_mhz (the open-loop unity-gain frequency) and pm_deg, worst over the words and both ends of the window, HOLD settling |
| pump | PFD, pump, bias and filter: the trim search in the linear mode, the post-trim charge-versus-phase curve over ±1 ns, gain and null at the window's ends, the reference spur with the oscillator's gain, the tri-state reset overlap and PWIN | spe_ps, ref_spur_dbc, curve departure, overlap and PWIN thresholds |
| chargepump | The pump alone with UP and DN from the PFD's output stage (four times its size, for 40 ps edges) as the tri-state PFD drives them, CP held at 0.45 V, VMID and VDD - 0.55 V, the dummy amplifier in open loop, and the bias block | nonlinearity_ps, gain, offset and departure at each CP level, amplifier_gain_min, bias figures |
| pfd | The PFD alone in its tri-state mode (signoff/pfd.toml), REF from 50 Ohm and DIV through the divider's buffer rising together, UP, UPB, DN and DNB loaded by the pump with CP held | overlap_ps, refck_ns |
| divider | The multi-modulus divider from a tank-like differential source at 1.9 and 2.9 GHz, every fixed modulus 16 to 31 and a random sequence in 19 to 28 | miscounts |
| outbuf | The output buffer at 2.46 GHz into 200 fF differential | swing_mvpp, duty |
| model | The pump bench's trim and linear-mode curve at the corner, then the loop model over 64 words, the noise budget, and the RTL sequencer around the model from reset | frac_spur_dbc with its spur table, jitter_ps by source, lock_us |
| logic | The requantizer in Verilator against its Python reference, sums over every aligned period, spectra of t, t², s and t³, the delta-sigma control, the control bench and the Icarus reset test | the logic rows |
| loop | The settling run (transistor bias, PFD, pump and filter, phase-domain oscillator and divider fitted at the corner, the requantizer as RTL in d_cosim) from a 1 ns phase error, the loop model on the same moduli, then ten reference cycles on transistors alone, started in lock with LIN high and a 200 ps step | locked, settle_us, model_err_pct, miscounts, step correction, vtune_ripple_2f0_mv, power_mw |

The whole transistor loop is too slow for CI (about 2.4 CPU hours a corner), so the loop bench runs the specification's two runs in its place. `make loop-full` runs it; its verdict with the present circuits is not recorded yet.

## Blocks

One block a file under circuits/, each a hand-written SPICE subcircuit on sky130_fd_pr devices with junction areas, estimated wire loads (except in the drawn PFD and pump) and the reason for each size beside the device. The coil's pi model is the only ideal network.

| Block | Ports | Design |
|---|---|---|
| bias | VDD VSS IB_VCO IB_DIV IB_BUF IB_AMP VMID | Beta multiplier with res_high_po and start-up, PMOS mirror outputs, VMID from a divider and an LVT follower |
| pfd | VDD VSS REF DIV LIN UP UPB DN DNB EARLY PWIN REFCK | Tri-state PFD with a reset overlap of 205 to 348 ps on its extraction, and a linear mode (LIN high) in which DN runs from DIV to REF and UP from REF to DIV after an RC delay D of 2.55 to 5.21 ns over the corners; arbiter for EARLY held until the next REF edge; PWIN window |
| chargepump | VDD VSS UP UPB DN DNB IB_AMP VMID HOLD LIN T0..T4 S0..S2 CP | Cascoded steering pairs that make before they break, a dummy branch held at CP by a two-stage amplifier, 5-bit up trim, 3-bit scale; currents halved in the linear mode |
| loopfilter | CP VTUNE HOLD VMID VSS | R1 5.6 kOhm with C1 176 pF, C2 2.1 pF, R3 6.5 kOhm; C3 is the oscillator's VTUNE input with its 1 pF decoupling |
| vco | VDD VSS VTUNE B0..B3 TP TN IB_VCO | Complementary cross-coupled pairs, staggered varactors, 4-bit MIM bank, oxide kept under 1.95 V |
| coil | TP TN VSS | Pi model: 2 nH, Q of 10 at 2.4 GHz |
| div23_cml, div23_tspc, mmd | see circuits/mmd.sp | One CML and three TSPC 2/3 cells, dividing by 16 + P, P registered at each DIV edge |
| cmlbuf | VDD VSS INP INN OUTP OUTN IB_BUF | Two CML stages with res_high_po loads |
| pll | the blocks' pins, REF, OUTP/OUTN, HOLD, LIN | Top level with the coil |

## Layout

The PFD and the charge pump are drawn in Magic, each by one script (layout/pfd.tcl, layout/chargepump.tcl) that places the kit's device generators and wires them. `make layout` writes build/layout/pfd.gds and build/layout/chargepump.gds. Each block has a configuration of its own (signoff/pfd.toml, signoff/chargepump.toml) with one row on the block alone, and `signoff run` checks its DRC with the kit's KLayout deck and Magic's full rules, matches its extraction to the schematic and simulates the extraction at tt, ss and ff. The drawn schematics carry no estimated wire loads, because the extraction supplies the wiring, and their sizes are chosen for that wiring. signoff/pll.toml names both layouts, so the pump, gain, model, charge pump and loop benches simulate the extractions and never the drawn blocks' schematics alone.

Magic extracts every finger of a unit array as a device, which made the pump's benches eight to ten times slower. `make layout` therefore also writes build/layout/chargepump_pex.spice, Magic's extraction with each group of identical parallel fingers written as one device of m units with mult beside m, so that each array keeps its units' averaged mismatch (layout/merge_parallel.py), and both configurations simulate that netlist (see the note on merged units in the pump's extraction). The PFD's extraction is small and is simulated as Magic writes it.

| Block | Size | Matching | Row on the extraction |
|---|---|---|---|
| pfd | 163.83 × 68.17 µm, 11,168 µm² | three rows, the DIV side the mirror image of the REF side with every net on its mirror track, the whole reset loop of both flops in the middle row, dummies for the loads that differ between the sides | pfd_overlap, 150 to 400 ps |
| chargepump | 189.85 × 467.90 µm, 88,831 µm² | up units (252) in six common-centroid rows of 42, down units (37) symmetric about MN2, steering pairs and the amplifier's input pairs interdigitated, dummies at every array's ends | pump_linearity, at most 5 ps |

![PFD layout](doc/layout_pfd.png)

![Charge pump layout](doc/layout_chargepump.png)

The planted slip fault_pfd_reset_via leaves one via out of the PFD's reset net, and LVS catches it.

## Logic

The logic (rtl/, one module a file) holds the requantizer (requant2.sv), the start-up sequencer, band search by frequency count, the trim, the lock detector, the register block, the pump scale table, the divider's phase step and the synchronisers and handshakes between the REFCK and DIV domains. Its top is pll_logic. The requantizer's bit-exact Python reference is model/requant.py.

The sequencer runs the band search at modulus 19 with HOLD asserted, closes the loop, waits for lock, then raises LIN and trims the pump once by binary search. Lock is declared after 256 clean cycles of a REF-minus-DIV edge difference that is never cleared, and lost on a drift of two edges or four PWIN cycles.

| Address | Register | Fields (bits, reset) |
|---|---|---|
| 0 | CTRL | enable (0, 1), auto calibration (1, 1), relock on loss (2, 1), modulator order (4:3, 2; 3 reserved), linear enable (5, 1), phase step in VCO periods (8:6, 4); resets to 0x137 |
| 1 | NINT | integer part (4:0, 24), shadowed until FRAC is written |
| 2 | FRAC | 2^16·alpha (15:0, 6554); the write commits NINT and FRAC together, and a NINT other than 23 or 24 commits nothing and sets the word error |
| 3 | BAND | code (3:0, 0), override (8, 0) |
| 4 | TRIM | code (4:0, 16), override (8, 0) |
| 5 | ICP | scale (2:0, 4), override (8, 0) |
| 6 | STATUS (read) | locked (0), loss of lock (1, sticky, write 1 to clear), cal_done (2), cal_fail (3), trim_done (4), word error (5), lin (6), band (11:8), trim (20:16), scale (26:24) |

Output lin of pll_logic drives the PFD's LIN input. It rises seven REFCK cycles after the lock flag, after the divider has advanced by CTRL[8:6] VCO periods, and falls on loss of lock, a new search or HOLD. The trim starts 512 REFCK cycles after LIN rises, and the lock detector ignores PWIN for 64 cycles after it.

## Open items

signoff/pending lists every row, cell and fault that is not built or not met, with its reason, and CI prints it. The main ones are the jitter row (out of reach with the second-order requantizer, three attempts in doc/notes), the logic's flow rows, the whole transistor loop's verdict and the loop bench's CPU time.

## Documents

- doc/design_review.rst: the design review's failing cases, their fixes and the test or run that covers each.
- doc/notes/: one note for each design failure met, with its cause, fix and run.
- signoff/pending: the open list.
