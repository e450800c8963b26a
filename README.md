# Odis-Requant

Odis-Requant is a fractional-N clock synthesiser IP on SKY130 (sky130A). It makes 2.34 to 2.46 GHz from a 100 MHz reference, as the sampling clock of a high-speed data converter, from 1.8 V ±5 % over -40 to 100 °C. It is a type-II charge-pump loop with a 1 MHz bandwidth. Its divider is driven by a second-order successive requantizer in place of a delta-sigma modulator, so that the running sums t[n] and t²[n] of the quantization error carry no spurs for pump mismatch to turn into tones.

```
 REF ──► pfd ──UP/DN──► chargepump ──CP──► loopfilter ──VTUNE──► vco ══TP/TN══► cmlbuf ══► OUTP/OUTN
          ▲   │ EARLY, PWIN, REFCK  ▲ T, S, HOLD                 ▲ B         ║  (coil outside)
          │   ▼                     │                            │           ║
          │  logic ─────────────────┴────────────────────────────┘           ║
          │   │ P = N - 16                                                   ║
          └─DIV ◄─────────────────── mmd (16 to 31) ◄════════════════════════╝
```

## Results

This is the first landing: every block is a first-cut schematic, the requantizer is the only logic, and the loop locks at tt, ss and ff. Every other row of the specification stands on the open list (signoff/pending) with its reason.

The table holds the figures of one CI run (`make test` on a clean clone, commit "Add estimated wire loads to six blocks"), bench `loop` of `signoff run signoff/pll.toml`. "Settling run" figures come from transistor bias, PFD, pump and filter with the phase-domain oscillator and divider models fitted at the corner; "transistor cycles" figures come from every block on transistors. Every block is simulated from its schematic, none from an extracted layout.

| Figure | tt | ss | ff | Run, source |
|---|---|---|---|---|
| Locked (row lock_typical at tt, row locked at every corner) | yes | yes | yes | both runs |
| Settling of the 1 ns REF step to 10 ps (20-cycle mean of the corrected offset) | 2.78 us | 3.53 us | 2.04 us | settling run, schematic and models |
| Corrected REF-to-DIV offset over the last 20 cycles, largest distance from its mean | 15.1 ps | 15.4 ps | 16.1 ps | settling run, schematic and models |
| Trend of the 20-cycle VTUNE means | 0.27 mV | 0.29 mV | 0.21 mV | settling run, schematic and models |
| DIV periods with a wrong count of oscillator cycles, of 10 | 0 | 0 | 0 | transistor cycles, schematic |
| VTUNE change over the first 10 cycles, transistors and models | -183.6 / -168.8 mV | -166.9 / -147.2 mV | -251.0 / -187.6 mV | both runs |
| Band and VTUNE preset for 2.41 GHz | 7, 1.176 V | 11, 0.984 V | 3, 1.083 V | oscillator runs, schematic |
| Oscillator gain at the preset | 78.2 MHz/V | 85.5 MHz/V | 75.6 MHz/V | oscillator runs, schematic |
| Power of the analog blocks over the last 50 ns of the ten cycles (row power, at most 90 mW at tt) | 21.1 mW | 19.5 mW | 22.6 mW | transistor cycles, schematic |
| CPU time of the loop bench, one corner | 1535 s | 1464 s | 1606 s | whole bench, one thread |

The full transistor loop is too slow for CI. `make loop-full` runs it at tt for 5.5 us with every block on transistors, at a time step of at most T_vco/50. One run of it, made with the circuits of the first commit (before six blocks got their estimated wire loads), simulated 2.04 us in 66.5 CPU minutes at a steady rate, so the whole run needs about 3 CPU hours a corner, six times the 30 minutes that the specification allows. Its lock verdict is not recorded yet.

## Set-up

You need these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on signoff/pending. |
| ngspice 45 with XSPICE d_cosim and its Icarus link (ivlng) | All circuit simulation |
| Icarus Verilog 13 | The requantizer inside ngspice, and the RTL tests |
| sky130A under `$PDK_ROOT` | Device models (libs.tech/combined) |
| Python 3.11 | Benches and measurements; `make` installs numpy and pytest in build/venv |

Two commands do everything on a fresh machine:

| Command | What it runs |
|---|---|
| `make` | The loop bench at tt, standalone, and prints its figures (`make CORNER=ss` for another corner) |
| `make test` | What CI runs: the unit tests, `signoff run signoff/pll.toml`, and the open list |
| `make loop-full` | The whole transistor loop for 5.5 us at tt, which takes hours (see below) |

## Loop bench

`benches/pll_bench.py loop` is a command bench of signoff/pll.toml with every leaf block as a cell. At each corner it does the following:

1. It finds the band and VTUNE for 2.41 GHz from short runs of the transistor oscillator with its real loads (bias, divider and output buffer), and fits the oscillator gain there.
2. The settling run: bias, PFD, charge pump and loop filter on transistors, with the oscillator and divider as phase-domain models fitted in step 1 (benches/behavioural). The requantizer runs as RTL inside ngspice's d_cosim. REF starts 1 ns behind the first DIV edge, and the run lasts 5.5 us.
3. Ten reference cycles with every block on transistors, started from the same state. They must show the right count of oscillator cycles in every DIV period and a VTUNE correction of the same sign as the settling run's.
4. It prints `locked`, which is 1 only when the settling run is locked and step 3 holds, and the supply power of the analog blocks over the last 50 ns of step 3.

The full transistor loop takes about 3 CPU hours a corner (see Results), so CI uses these two runs, as the specification allows, and the full loop is the make target `loop-full`.

Lock is judged as follows. The requantizer logs its modulus N[k] at every DIV edge. Because each DIV edge moves by T_vco·t[n], with t[n] the running sum of N[k] - Nint - α, the REF-to-DIV offset is judged after adding T_vco·t[n]. The loop is locked when, over the last 20 reference cycles, the corrected offset stays within 50 ps of its mean and the 20-cycle means of VTUNE over the last 100 cycles show a trend of less than 2 mV a window. The requantizer moves single 20-cycle means by a few millivolts in a loop that is locked, so a trend is judged rather than the last step (see the note on VTUNE means under doc/notes). The divider sets each period from the P registered one DIV edge earlier.

## Blocks

One block a file under circuits/, each a hand-written SPICE subcircuit on sky130_fd_pr devices with junction areas and estimated wire loads. The coil's pi model is the only ideal network.

| Block | Ports | First cut | Figures from its block deck at tt (schematic) |
|---|---|---|---|
| bias | VDD VSS IB_VCO IB_DIV IB_BUF IB_AMP VMID | Beta multiplier in weak inversion with res_high_po and start-up, PMOS mirror outputs, VMID from a res_high_po divider and an LVT push-pull follower | 101.9, 51.1, 51.1, 20.5 uA; VMID 0.8495 V; start-up 0.30 us; 211 uW for core and VMID |
| pfd | VDD VSS REF DIV UP UPB DN DNB EARLY PWIN REFCK | NAND reset flops, NOR reset with 262 ps overlap, complementary outputs through pass gates, NOR arbiter with filter and hold latch, PWIN from a four-stage delay | UP - DN within 2.4 ps of the phase offset; arbiter offset -1.9 ps; PWIN at 1.51 ns; 0.148 mW |
| chargepump | VDD VSS UP UPB DN DNB IB_AMP VMID HOLD T0..T4 S0..S2 CP | VMID forced across res_high_po, cascoded steering with a dummy branch held at CP by a unity-gain amplifier, 5-bit up trim, 3-bit scale | 299.6 / 300.4 uA at S = 4; trim step 0.621 %; 0.89 mW |
| loopfilter | CP VTUNE HOLD VMID VSS | C2 5.3 pF, R1 6.7 kOhm with C1 140 pF, R3 6.7 kOhm with C3 2 pF, NMOS hold switches | zero at 170 kHz; HOLD settles in 718 ns |
| vco | VDD VSS VTUNE B0..B3 TP TN IB_VCO | Complementary cross-coupled pairs, x40 tail, three staggered pfet_01v8 varactor segments per side, 4-bit MIM bank | 2.21 to 2.66 GHz in 16 bands; 82 MHz/V at 2.41 GHz; 3.7 mA |
| coil | TP TN VSS | Pi model: 2 nH with 3.016 Ohm for Q of 10 at 2.4 GHz, 30 fF a side | |
| div23_cml | VDD VSS INP INN MODIN P MODOUT OUT IB_DIV | CML 2/3 cell with differential latch inputs and a CML-to-CMOS converter | 1.35 mA at 2.41 GHz |
| div23_tspc | VDD VSS CK MODIN P MODOUT OUT | TSPC 2/3 cell | |
| cmlbuf | VDD VSS INP INN OUTP OUTN IB_BUF | Two CML stages (1.5 and 4 mA) with res_high_po loads | 998 mVpp into 200 fF at 2.46 GHz; 5.4 mA |

The multi-modulus divider (mmd: one div23_cml, three div23_tspc, a hold register for P0..P2 and a retiming flop) divides by 16 + P, with P registered at DIV edge k setting the period from edge k+1. Its block deck counted no period wrong over 64 random words in 19..28 at 1.9, 2.41 and 2.9 GHz at tt, and at 2.9 GHz at ss and ff. The top level, pll, joins the blocks and the coil.

These block figures come from each block's own deck in benches/blocks, run with `benches/run_deck.py` on the schematic with ideal bias currents and estimated loads, and are not yet signoff figures. They were measured before bias, chargepump, div23_cml, div23_tspc, loopfilter and vco got their own estimated wire loads. Rerun after that change, every oscillator band sits about 11 MHz lower, the divider still counted no period wrong at 2.9 GHz at ss, the bias currents, pump currents and filter settling moved by less than 1 %, and the pump's charge at zero width went from -0.37 to -0.42 fC.

The requantizer is rtl/requant2.sv, with its bit-exact Python reference in model/requant.py. The word Nint·2^16 + FRAC enters the pipeline whole. Each of the sixteen stages adds a sequence s_d[n] with the parity of its input and halves the sum. Each stage chooses its running sum t_d from -2..2 with the input's parity, with |t_d| = 2 one time in four when the parity is even so that the mean of t_d² is the same for either parity, and with the sign against the running sum of t_d, so that s_d is second-order shaped. Random choices come from a 127-bit LFSR (x^127 + x^63 + 1), three bits a stage a cycle, with no other dither. P = N - 16 is registered on DIV and held at 3 while HOLD is asserted.

## Documents

- doc/design_review.rst: the design review's failing cases, fixes and the test or run that covers each.
- doc/notes/: one note for each design failure met, with its cause and fix.
- signoff/pending: every row, cell and fault not yet built or met, with its reason.
