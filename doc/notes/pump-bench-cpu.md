# Pump bench CPU time

## What failed

The pump bench takes far more CPU time than CI can give it. Its targets at tt are 240 CPU s for the nominal run, 100 s for one mismatch sample (the trim search, spe and the post-trim curve) and 120 s for the trim search and post-trim curve as the model bench calls them. A standalone nominal run at tt took 536 CPU s on the shared machine, a mismatch sample about 300 s, and the model bench's call about 270 s.

## Where the time goes

Every figure of the bench comes from transistor-level runs of the PFD, the pump, the loop filter, the bias block and the divider's DIV buffer. The progress lines now give the CPU seconds of every group of cycles and of every ngspice session, so you can read a profile from any run's log. The table below is the nominal run at tt before any change (`benches/pll_bench.py pump --corner tt`, schematic, commit bd8acf1 with the progress lines only).

| Step | Fresh transients | Cycles | CPU s |
|---|---|---|---|
| start of the lock session (netlist and models) | | | 6 |
| trim search into the loop filter | 1 | 18 | 168 |
| post-trim curve with CP held (2 warm-up cycles and 11 offsets) | 1 | 13 | 116 |
| CP held at the window's ends (1 warm-up cycle and 2 offsets each) | 2 | 6 | 63 |
| VTUNE ripple with the oscillator's input as load | 1 | 2 | 37 |
| PWIN, pulse widths and the LIN switch (reltol 1e-3, 200 ps) | 1 | 39 | 117 |
| oscillator gain, four short runs | 4 | | 9 |
| pump alone with ideal UP and DN, three CP levels | 3 | 36 | 17 |
| dummy amplifier and bias block | 2 | | 2 |
| whole bench | | | 536 |

A lock cycle at reltol 1e-4 and a largest step of 50 ps costs 7 to 10 CPU s, depending on the load of the machine. In a three-cycle run of the lock deck, ngspice accepted 1633 time points and rejected 503, took 3.7 Newton iterations a point, and spent three quarters of its time loading the BSIM4 devices, so the cost is in the devices and not in the matrix. Every fresh transient also spends about 6 s on its operating point, because direct Newton fails and dynamic gmin stepping takes about 1500 iterations. A mismatch sample runs 31 to 34 cycles (18 to 21 in the search and 13 in the curve), and the model bench's call, with five curve offsets, runs 8 fewer.

## Attempts

Each attempt was measured on its own at tt against the run above, with the schematic.

| Attempt | CPU saved | Effect on the figures | Kept |
|---|---|---|---|
| trim search at reltol 1e-3, curve at 1e-4 | 3.8 instead of 8.5 s a search cycle | EARLY's threshold moved from -1855.37 to -1867.03 ps and the null of code 16 from -1867.49 to -1878.30 ps. The margin of the decision at code 14 grew from 0.8 to 3.0 ps, so a sample whose margin is smaller than the shift ends one code away (6.4 ps of spe). | no |
| search at reltol 1e-3, then the final code's null from a fresh run at 1e-4 (2 warm-up and 3 null cycles) | about 70 s a curve | The settled offset read -1855.72 ps against -1857.33 ps, because the fresh run starts with CP at VMID rather than where the search left it. | no |
| no warm-up cycles before the held curve | 2 cycles, 16 s | Points of the curve moved by up to 0.64 fC (2 ps of offset), and its departure from its line grew from 1.11 to 1.38 ps. | no |
| each linear-mode PWIN sweep ends two cycles after PWIN is first set | 8 cycles, about 23 s | pwin_ref_linear_ns moved from 3.300 to 3.284 and pwin_div_linear_ns from 3.222 to 3.248, most likely because the stops change the logic run's time grid at reltol 1e-3 and a 200 ps step. | no |
| a null ends once two estimates agree within 0.3 ps | none at tt, 2 cycles in sample 2 | spe moved by 0.06 ps in sample 2 | yes |

A coarser tolerance is the only lever found that brings a lock cycle near the budget, and it moves the PFD's own delays, and with them EARLY's threshold and the nulls, by about 11 ps. The warm-up cycles before the held curve stay, because the curve moves without them. Two levers were not tried. The operating point could start from a `.nodeset` of the first run's solution, which would save up to 6 s a fresh transient (36 s in the nominal run, 12 s in a sample). The ripple and logic runs could share one session with the oscillator's input as load, which would save one start (about 6 s).

The PWIN sweep attempt also showed a hazard of stopping a lock run after each cycle. A DIV edge that leads its REF edge by more than PERIOD - SAMPLE_AFTER (4.4 ns) falls before the previous cycle's stop, so it is missed when the cycle is added on its own (`30 REF and 29 DIV edges, 30 needed` at tt). Such offsets must be placed in the same call as the cycle before them, as the sweep in one call does.

## Results

The bench keeps the null's early end and the CPU figures in its progress lines. Every other step is as before, so it still misses all three targets. The nominal run at tt after the change printed every figure exactly as before, with the same 37 cycles in the post-trim curve, and in sample 1 the null's early end did not trigger.

| Figure at tt | Before | After |
|---|---|---|
| spe_ps | 1.956 | 1.956 |
| trim | 14 | 14 |
| nonlinearity_ps (departure of the curve) | 1.110 | 1.110 |
| ref_spur_dbc | -52.53 | -52.53 |
| gain_low_ua, gain_high_ua | 311.04, 311.50 | 311.04, 311.50 |
| offset_low_ps, offset_high_ps (null at the window's ends) | -16.70, -2.44 | -16.70, -2.44 |
| pfd_overlap_ps | 304.7 | 304.7 |
| pwin_ref_ns, pwin_div_ns | 1.550, 1.657 | 1.550, 1.657 |
| pwin_ref_linear_ns, pwin_div_linear_ns | 3.300, 3.222 | 3.300, 3.222 |
| sample 1: spe_ps, trim, nonlinearity_ps | 5.619, 8, 1.329 | 5.619, 8, 1.329 |
| sample 2: spe_ps, trim, nonlinearity_ps | 1.538, 0, 1.175 | 1.601, 0, 1.211 |

| Run | Cycles in the curve session before, after | CPU s before | CPU s after |
|---|---|---|---|
| nominal tt | 37, 37 | 536 | 438 (655 in a run at 2859bc1 with the same 37 cycles in the curve session) |
| nominal ss | 36, 36 | 650 | 501 |
| nominal ff | 38, 38 | 799 | 693 |
| tt sample 1 | 34, 34 | 294 | 413 |
| tt sample 2 | 33, 31 | 345 | 364 |

At ff every figure of the table above reads as in the run before. At ss they do too, except offset_low_ps and offset_high_ps (-17.44 and -2.96 against -15.51 and -1.36 ps), whose run before predates the window's ends being taken about the settled offset.

With the deliberate fault of the dummy amplifier (tests/faults/pump_dummy_amplifier.patch) applied to a copy, `signoff sim signoff/pll.toml pump --corner tt --samples 0` still misses static_phase_error with 516.2 ps at tt, in 529 CPU s.

The CPU seconds of the same work varied by half between runs, because the machine was shared with other runs, so compare cycles rather than seconds. Sample 1 ran the same 34 cycles with the same figures in 294 and 413 s.

## Runs

All runs are of the schematic. The nominal runs are `benches/pll_bench.py pump --corner C` outside signoff, before at bd8acf1 with the progress lines added and after at c69bfc2. The ss and ff figures before come from `signoff sim signoff/pll.toml pump` at the commits just before bd8acf1 (the ss run predates the last two changes to the search and to the window's ends). The samples ran the bench at bd8acf1 and at 456dcc5, whose trim search and curve are those of c69bfc2, under the headers that signoff writes for tt samples 1 and 2 (seeds 1 and 2). The attempts ran the post-trim curve alone at tt, and the device statistics come from a three-cycle batch run of the lock deck with `rusage all`.
