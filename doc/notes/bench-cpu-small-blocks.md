# CPU time of the oscillator, gain and divider benches

## What failed

In the last CI run the oscillator bench took 279, 274 and 290 CPU s at tt, ss and ff, the gain bench 252, 230 and 271 s, and the divider bench 189, 176 and 264 s, under the load of eight parallel runs. The fault fault_filter_c2 reruns the gain bench at every corner and added 177 to 196 s a corner. For CI to fit in about 150 CPU minutes, these benches may take about 180, 150 and 120 s a corner.

## Where the time goes

Each bench now prints the time points, the transient iterations and the CPU seconds of its ngspice sessions in its progress lines.

- The oscillator runs sit on their step limit of 7 ps at about 3.2 Newton iterations a point, so their cost is the simulated time. Before this change the bench simulated 804 ns a corner: 20 ns for the common mode, ten bank points of 40 ns and twelve profile points of 32 ns.
- The gain bench spent about half of its time on the two pump transients (14 reference cycles each at a 50 ps step limit, about 4 ms an iteration, two thirds of it in device loads) and most of the rest on eight profile points of 32 ns.
- The divider runs sit on their 12 steps a cycle and take 5 to 8 iterations a point, the most at ff and 1.9 GHz (8.4). Each of the two main runs counts about 1150 input cycles.

## Changes kept

Oscillator bench:

- The bank points are timed from 16 to 24 ns instead of 30 to 40 ns, over at least 15 cycles. Their frequencies settle with a time constant of about 20 ns, mostly VTUNE recovering through R3 from the kick it takes when the tank starts, so the earlier window reads every band 0.3 to 1.4 MHz higher and the bank fit's Kvco 0.1 to 0.65 % higher.
- The profile points keep their 22 to 32 ns window, but each runs at T/50 of the frequency that the bank fit expects there, plus 2 %, instead of at 7 ps. A point that runs faster than its step allows (fewer than 50 steps a cycle) stops the bench.
- Each session saves only the vectors that it writes.

Gain bench:

- The profile points are timed from 14 to 22 ns and run at T/50 of the bank's frequency at VMID plus 4 %. The two bank points run for 16 ns.
- The pump deck uses KLU and starts with UP and DN held low for the operating point, so it settles in two cycles at every corner and runs two settling cycles instead of six (see the note on the pump gain at ss).

Divider bench:

- Each count runs with device bypass, which skips the loads of the idle TSPC cells, the retiming flop and the bias. With bypass the operating point itself goes wrong (DIV settles at 0.886 V and glitches at the start, which advances the word sequencer), so a short session finds the operating point without bypass first, and the count starts from it as a `.nodeset` of every node that no source drives. The time points and iterations stay the same.

CPU seconds under `signoff sim` on the schematic. The runs before the change saw a load average of 7 to 9 on 8 cores and the runs after it 3 to 7, except the divider at ff, where both ran side by side at about 3.5. The time points and iterations, which do not depend on the load, back the comparison.

| Bench | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| osc | 310 | 208 | 310 | 218 | 313 | 222 |
| gain | 260 | 161 | 225 | 162 | 302 | 183 |
| divider | 228 | 183 | 203 | 168 | 276 | 226 |

| Time points at tt | before | after |
|---|---|---|
| osc, all sessions | 115,354 | 84,568 |
| gain pump, both levels | 7,346 | 5,392 |

## Figures before and after

Oscillator bench (schematic):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_min_ghz | 2.18574 | 2.18605 | 2.09676 | 2.09707 | 2.28234 | 2.28264 |
| f_max_ghz | 2.6076 | 2.6088 | 2.51147 | 2.5124 | 2.71113 | 2.71249 |
| overlap_min | 0.63162 | 0.63345 | 0.57831 | 0.57902 | 0.66981 | 0.67194 |
| kvco_flatness_pct | 5.695 | 5.671 | 6.868 | 6.994 | 6.230 | 6.156 |
| vox_max_v | 1.82253 | 1.82255 | 1.73021 | 1.73034 | 1.91619 | 1.91623 |
| startup_gain | 2.96316 | 2.96316 | 2.49955 | 2.49955 | 3.20536 | 3.20536 |
| Kvco of every band | | +0.30 to +0.51 % | | +0.09 to +0.26 % | | +0.42 to +0.65 % |

Every change lies inside the tolerances set for this work (2 MHz, 0.01, 1 %, 5 mV). Note that the earlier bank window is further from the settled oscillator: band 15 at the top of the window at tt reads 2607.4 MHz from 36 to 40 ns and is still falling at 116 to 120 ns (2605.5 MHz).

Gain bench (schematic):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_mhz | 0.90551 | 0.90880 | 0.94528 | 0.86891 | 0.90783 | 0.90976 |
| pm_deg | 61.986 | 61.952 | 59.042 | 59.998 | 61.940 | 61.937 |
| bw_max_mhz | 1.00760 | 1.01231 | 1.02708 | 0.94542 | 1.00152 | 1.00513 |
| icp_s4_low_ua | 316.80 | 316.84 | 274.07 | 250.76 | 384.98 | 385.00 |
| icp_s4_high_ua | 307.24 | 307.27 | 283.92 | 250.61 | 372.20 | 372.23 |

At tt and ff the figures stay inside 0.01 MHz and 0.3 deg. At ss the pump gain falls by 9 and 12 %, which is a correction: the earlier figure came from a pump still recovering from its operating point (see the note on the pump gain at ss). The fault fault_filter_c2 on a patched copy at tt still fails phase_margin (29.6 deg) and bandwidth.

The divider counts the same periods at every corner with no miscount. Its margins move by at most 1.4 ps, except p_setup_ns_1g9 at tt (4.747 to 4.708 ns), and supply_ma by at most 0.2 %.

## Attempts not kept

| Attempt | Result |
|---|---|
| osc: KLU | 7.3 and 8.2 s against 7.7 and 7.9 s for a 20 ns point, the same answer |
| osc: reltol 2e-3 and 5e-3 | 2 and 4 % fewer iterations |
| osc: device bypass from scratch | band 0 at 0.45 V read 2179.4 MHz against 2185.7 MHz, with VTUNE at 0.391 V against 0.454 V |
| osc: profiles timed 14 to 22 ns | flatness at ss 7.51 against 6.87; it reads 6.63, 6.25 and 6.01 % from 30, 40 and 50 ns, so a shorter profile moves it further from the settled value |
| osc: bank timed 14 to 22 ns | Kvco 0.41 to 0.63 % higher at tt, too near the 1 % allowed at ff |
| osc: VTUNE started 28 mV low to cancel its kick | VTUNE settles at once, but band 15 still drifts by 2.4 MHz from 4 to 40 ns through another slow node |
| gain pump: 100 and 200 ps step limit | 2543 and 1975 time points against 3673, but the gain reads 1.0 and 2.9 % low |
| gain pump: device bypass | 159.5 µA against 316.8 µA from scratch. From an operating point found without bypass (a `.nodeset` as in the divider) it reads 316.94 µA against 316.84 µA and saves about 9 s a level, but the extra session costs 12 s of parsing and operating point. |
| divider: device bypass from scratch | 14 % less CPU, but its operating point leaves DIV at 0.886 V, whose glitch advances the word sequencer. At tt two fewer periods are checked, and at ss supply_ma reads 3.3 % higher from another mix of moduli. An `op` without bypass in the same session does not help, because the transient finds its own operating point. |
| divider: Gear | 45,537 iterations against 40,202 (fixed moduli at 2.9 GHz, ff) |
| divider: 8 and 16 steps a cycle | 46,088 and 41,041 iterations |
| divider: reltol 3e-3 | 39,614 iterations |
| divider: gmin 1e-10, or abstol 1e-10 with vntol 1e-5 | 40,425 and 39,044 iterations |

Counting each fixed modulus once instead of twice would cut the divider's main runs by about a third, but then no period with P held would be counted for moduli 17 to 31, so it was not done.

## Runs

`signoff sim signoff/pll.toml BENCH --corner C` for osc, gain and divider at tt, ss and ff, before (the commit before this change, in a copy) and after, and the same gain bench at tt on a copy with tests/faults/filter_c2.patch. The window comparisons replay the raw files of standalone runs (`benches/pll_bench.py osc`) with the records cut short, and the pump and divider attempts ran single decks of the benches at tt, ss or ff. All figures come from the schematic.
