Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each worked concrete cases by hand and with small
numerical models, and reported only faults they could show (R1 to R11). The
plan was then fixed. A second reading of the plan and the specification added
S1 to S3, and design work added S4 (the trim's decision) and S5 (the pump's
bend inside the fractional span). The first loop as built was reviewed in the
same way (F1 to F15), drawing the PFD and the pump added D1 to D7, and
reading the results table added D8.
No requirement was eased for any fix.

The last column says what covers each case today and which run made its
figures. A case that is not built or not met stands on the open list
(signoff/pending) under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The transistor loop's lock test at 2.41 GHz. Each DIV edge moves by
       T_vco·t[n], which spans at least 373 ps in any 20 cycles, so a loop in
       perfect lock fails "within 50 ps of its mean". A modulus sequence one
       cycle out reads a model error of 37 % or more.
     - N[k] is logged per DIV edge from d_cosim. The offset is judged after
       adding T_vco·t[n], and VTUNE as 20-cycle means. The model is driven with
       the same N[k].
     - tests/test_loopmeasure.py: a synthetic record with known t[n] reads
       locked at 30 ps and unlocked at 70 ps, the record with N one cycle late
       reads unlocked, and missing or garbled records fail. Loop bench at tt,
       ss and ff (rows lock_typical, locked): residual 5.1, 4.5 and 4.6 ps over
       the last 20 cycles. The loop model driven with the logged N[k] differs
       from the settling run by 2.5, 3.5 and 3.9 % of the step (row
       model_agreement).
   * - R2
     - serious
     - Phase margin of the first filter placement is 45.6°, and about 41° at ss
       with the RC product ×1.33.
     - Zero near fc/6 and the true poles above 4·fc, with the oscillator's
       VTUNE input counted in C3 (see F2).
     - tests/test_gain.py: the first placement prints 45.6°, and the project's
       margin agrees with python-control's within 0.1°. Gain bench pm_deg
       62.0°, 60.0° and 61.9° at tt, ss and ff (schematic, row phase_margin).
   * - R3
     - serious
     - A lock detector of ±1 count in 64 cycles passes 37 MHz of error, so a
       loop whose VTUNE has railed still reads locked.
     - A REF-minus-DIV edge difference that is never cleared, plus PWIN from
       the PFD. Locked after 256 clean cycles, lost on a drift of 2 or four
       PWIN cycles. A word that moves the target by over 10 MHz starts a
       search.
     - Control bench cases (RTL around the loop model): HOLD kept with the
       oscillator 29 MHz off never locks, FRAC rewritten from 2.35 to 2.39 GHz
       loses lock and relocks, a band override one code off never locks, and
       l2_relock drops LIN on a far word and relocks with LIN low (row
       control_bench).
   * - R4
     - serious
     - A running up/down trim toggles between two codes and leaves a tone of
       about -43 dBc at 195 kHz.
     - Trim once after lock by binary search of five decisions of 4096 cycles,
       then freeze T until loss of lock or a register write.
     - Control bench cases r4_trim_240, r4_trim_241 and r4_trim_245: T constant
       for 0.12 ms after trim_done in CI (12000 cycles, past the first decision
       of a search that started again), and for 2 ms after lock at 16, 15 and
       15 in the full-length run (make control-full, 582 CPU s), with no line
       near 195 kHz (RTL around the loop model).
   * - R5
     - serious
     - Band search at 2.34 GHz, ss. Counting moduli up to 28 lands up to 27 MHz
       off against a reach of 24.9 MHz, so VTUNE rails.
     - Count at modulus 19, band step at most V/2 at 2.34 GHz, V at least 55
       MHz, VTUNE window 0.45 V to VDD - 0.55 V with VMID at its centre.
     - Oscillator bench: V 62 to 66 MHz at the lowest band used, band step 19.9
       to 25.5 MHz, reach spare 10.9 to 16.3 MHz at tt, ss and ff (schematic).
       Control bench r5_sweep: 62 targets over 2.34 to 2.46 GHz in 4 MHz steps
       with each count pushed to its ceiling and floor all settle inside the
       window, and hold lock through the switch to the linear mode with VTUNE
       at most 1.059 V (model; 242 landings in 1 MHz steps in the full-length
       run).
   * - R6
     - serious
     - Without pump scaling the crossover runs from 0.57 to 1.40 MHz over the
       corners.
     - Kvco flat within ±8 % over the reachable window, so one pump scale
       serves every word (Kvco/N rises about 5 % over the range, less than one
       8 % scale step).
     - Gain bench crossover 0.91 to 1.01, 0.87 to 0.95 and 0.91 to 1.01 MHz at
       tt, ss and ff over the words and both reach ends (schematic, row
       bandwidth). Oscillator bench Kvco flatness 5.7 %, 7.0 % and 6.2 %.
   * - R7
     - major
     - A running sum of moduli crossed to REFCK as Gray code can be read up to
       31 VCO cycles off.
     - Every count that crosses domains steps by one.
     - Control bench r7_counts: DIV at 100.37 MHz against REFCK, worst count
       error 0.95 edges, no Gray step of more than one bit.
   * - R8
     - major
     - EARLY sampled inside its own decision window moves the trim's null by
       +42 ps.
     - The arbiter holds EARLY as a level until the next REF edge, and the
       logic samples it on the falling REFCK edge.
     - Control bench r8_trim_short and r8_trim_long: REFCK delay 0.2 to 0.6 ns,
       T within 2 codes of the mean-offset null.
   * - R9
     - major
     - Crossing 2.40 GHz with Nint entered at the P register runs about 16
       cycles at the wrong modulus.
     - The word Nint·2^16 + FRAC enters the requantizer whole, and NINT is
       committed with the FRAC write.
     - Logic bench hop cases 23.999 to 24.001 both ways: bit-exact against the
       reference, later periods exact. Control bench r9_hop: Σ(N - Ntarget)
       within SR2's bound, phase error 0.09 VCO cycles (model).
   * - R10
     - major
     - The transistor loop may need over 30 minutes a corner.
     - Measure it at the first landing, and use the specification's two runs in
       CI if it does.
     - The loop bench prints cpu_s, and CI prints its wall and CPU time. The
       loop bench took 1664, 1617 and 2107 CPU s at tt, ss and ff in the last
       CI run, against 600 s (loop_bench_cpu). The whole transistor loop takes
       about 2.4 CPU hours a corner, so CI runs the two runs that the
       specification allows (loop_full_verdict).
   * - R11
     - serious
     - A second-order quantizer leaves at least 2.6 ps of jitter at 1.0 MHz
       with this filter, against 1.5 ps for everything.
     - None within the specified architecture. The row is recorded as out of
       reach after three attempts.
     - Model bench jitter_ps by source at tt (model estimate). 6.96 ps at tt in
       the last CI run, most of it from quantization. Three attempts, 7.01,
       5.38 and 5.21 ps, are in the note on jitter with the second-order
       requantizer. Open (pll:spec:jitter).
   * - S1
     - serious
     - The lock detector reads the Gray count of DIV edges on the rising REFCK
       edge. In lock the DIV edges sit within T_vco·t[n] (about 370 ps) of the
       REF edges, so samples catch the count as it changes, the difference
       flickers by one, and 256 clean cycles never come.
     - Capture the Gray count on the falling REFCK edge, half a reference
       period from the DIV edges in lock.
     - Control bench s1_skew: dithered DIV edges and REFCK skew from -1 to +1
       ns lock with no false loss.
   * - S2
     - serious
     - Steps of the frequency word under 10 MHz start no search but add up.
       From a landing 20 MHz above VMID's frequency, two steps of 9 MHz need 38
       MHz against a reach of 27.5 MHz, so VTUNE leaves the window.
     - Keep the target of the last search, and search again whenever a
       committed word differs from it by more than the budgeted spare.
     - Control bench s2_steps: repeated small steps both ways search again at
       exactly the predicted steps, and VTUNE stays inside the window.
   * - S3
     - serious
     - The fractional spur row is computed from a pump curve of matched
       devices. Trim nulls phase error, not current mismatch, so a trimmed part
       can keep 6 % between up and down currents and a larger kink at zero
       phase.
     - Measure the charge-versus-phase curve after trim in every mismatch
       sample, and compute frac_spur_dbc from the worst curve at the corner.
     - Model bench with --samples (make model-extras): every mismatch sample
       runs its own trim search and then its post-trim curve at eleven offsets
       (post-trim bend 1.8 to 8.1 ps over ten samples at tt in the tri-state
       mode). In the linear mode the ten samples bent 1.08 to 1.93 ps over five
       offsets in the CI run at b52047b, the last that measured them in CI; the
       pump bench's samples in CI now stop after the final code's null. Model
       bench: the worst post-trim curve of ten fixed-seed samples at every
       corner (tests/test_bench_model.py picks the worst in either order).
       Model bench frac_spur_dbc -51.3, -50.8 and -51.6 dBc at tt, ss and ff
       with each corner's post-trim linear-mode curve. The worst of the ten
       samples' curves (-50.4 dBc at tt) runs outside CI (make model-extras),
       so it stands on the open list (frac_spur_samples_outside_ci).
   * - S4
     - serious
     - The trim took the majority of EARLY, which finds the median REF-to-DIV
       offset while a balanced pump zeroes the mean. t[n] is skewed, and at
       whole and half words every offset sits on a grid of T_vco or T_vco/2, so
       EARLY says nothing about a mean offset under up to 208 ps. Around the
       loop model the trim ended at T = 31 at 2.40 GHz and T = 0 at 2.45 GHz
       against a null of 16.
     - During the trim the word is swept by ±64 LSB on each 4096-sample window,
       switched on 1024-sample blocks so the period sums stay exact. The DIV
       side tracks t[n] and counts the samples above its mean over the window
       before (Gray count to REFCK), and each bit is raised when the EARLY
       count exceeds that count. A window that opens a requantizer period is
       not decided.
     - Control bench r4_trim_240, r4_trim_241, r4_trim_245, r8_trim_short and
       r8_trim_long: T within 2 codes of the model's mean-offset null at 2.40,
       2.41 and 2.45 GHz, matched and ±3 % pump. tests/test_control_trim.py.
   * - S5
     - serious
     - With the tri-state PFD the post-trim charge curve bends inside the ±1 ns
       that T_vco·t[n] spans (up to 8.1 ps over ten samples at tt), and
       frac_spur reads -38.1, -39.5 and -36.5 dBc at tt, ss and ff against -45
       dBc.
     - The loop locks at a phase offset beyond that span. After lock the logic
       raises LIN, and the PFD's linear mode drives DN from DIV to REF and UP
       from REF to DIV after its delay D, with the pump's currents halved, so
       the charge is straight in the phase whatever the mismatch. This is the
       charge-pump linearisation of the published design. Acquisition stays in
       the tri-state mode.
     - Pump bench in the linear mode at tt, ss and ff: curve departure 1.11,
       1.49 and 5.22 ps (1.08 to 1.93 ps over ten samples at tt, five offsets
       each, CI run at b52047b), spe_ps 1.96, 9.08 and 3.66, ref_spur_dbc
       -52.5, -51.7 and -53.7 (schematic). Model bench frac_spur_dbc -51.3,
       -50.8 and -51.6 dBc. Control bench cases l1_switch, l2_relock and
       l3_tristate (RTL around the model).
   * - F1
     - serious
     - Oscillator oxide stress. Band 15 at the top of the window: open-bit
       plates and the bank switch's gate-drain reach 2.51 V at tt and 2.65 V at
       ff, the top varactor gate 2.47 V at ff, and a pull-up's drain sits 0.75
       V above its well at ff.
     - Open-bit plates on the tank's common mode through 20 kOhm, closed plates
       on the lowest ladder tap, top varactor tap at 1.55 V, the upper
       varactors' sources and drains on the lowest tap.
     - Oscillator bench vox_max_v 1.823, 1.730 and 1.916 V at tt, ss and ff,
       forward bias at most 0.026 V (schematic, the project's row
       oscillator_oxide, at most 1.95 V). Bands, overlap (0.58 to 0.67) and
       Kvco rechecked in the same runs.
   * - F2
     - serious
     - Phase margin with the oscillator's VTUNE input (1.14 to 1.40 pF): 51.8°
       at ss, 46.7° worst over RC ×0.73 to ×1.33 and gain ±20 %.
     - The filter has no C3 of its own: C3 is the oscillator's input and its 1
       pF decoupling (2.2 to 2.8 pF). R1 5.6 kOhm, C1 176 pF, C2 2.1 pF, R3 6.5
       kOhm, zero at 161 kHz, true poles near 4.2 to 5.1 MHz and 31 MHz at tt.
       The upper pole cannot reach 12·fc with that C3
       (loopfilter_pole_placement).
     - Gain bench from an AC run of the filter with the oscillator's input at
       each corner: pm_deg 62.0°, 60.0° and 61.9° at tt, ss and ff (schematic).
       Its known-answer and python-control tests (tests/test_gain.py). Fault
       fault_filter_c2 (C2 = C1/4) read 29.6°, 26.0° and 32.7° at tt, ss and ff
       in the last CI run.
   * - F3
     - serious
     - The pump's steering pairs break before they make, so the charge gain is
       6.3 % (tt) to 8.9 % (ff) higher for UP-leading widths than for DN-
       leading ones, inside the ±1 ns that T_vco·t[n] spans.
     - Each steering pair is driven by cross-coupled gates, so one switch
       closes before the other opens. In lock the PFD's linear mode keeps both
       currents on in every cycle, so the bend that remains near zero width
       lies outside the fractional span (S5).
     - Pump bench in the tri-state mode: departure from a straight line 3.1,
       4.0 and 2.5 ps with the real PFD after trim, and at most 2.1 ps with the
       drawn row's drive, at tt, ss and ff (schematic). In the linear mode the
       post-trim curve departs 1.11, 1.49 and 5.22 ps (the last above the drawn
       pump's 5 ps, pump_post_trim_mismatch_bend).
   * - F4
     - major
     - The dummy branch's buffer has a gain of about 0.94, so the pump's gain
       falls 7 % over the window and its zero-width offset moves by 13 ps.
     - A two-stage amplifier with input pairs for both window edges drives the
       dummy node.
     - Charge pump bench (the pump alone): amplifier open-loop gain at least
       16,900 on the extraction at every corner (16,972 at ss) over the window;
       pump gain within 0.6 % and zero-width offset within 1.5 ps over CP at
       0.45 V, VMID and VDD - 0.55 V. Pump bench in the linear mode: the gain
       stays within 0.7 % over the window, and the null at its ends moves by up
       to 15.5 ps at tt and ss and 20.5 ps at ff. Fault
       fault_pump_dummy_amplifier (the amplifier's output stage and
       compensation capacitor on a net of their own, in the schematic and the
       layout script alike) fails the project row pump_linearity with 17.7,
       23.9 and 14.3 ps at tt, ss and ff against 3.40, 4.49 and 3.33 ps without
       it (merged extraction, signoff's fault check on a copy), and CI runs it
       at every corner.
   * - F5
     - major
     - Requantizer sums are exact over an aligned 2^16-cycle period in only 45
       to 51 % of periods, because the reset state is one the stage rule cannot
       reach and t_j is not returned at the boundaries.
     - Each stage returns t_d to its value at the previous boundary on the last
       sample of every period, keeping v_d. The boundaries are staggered one
       cycle a stage by a tag that travels with the sample.
     - Logic bench requantizer_sum: 0 of 1197 one-word periods in error over 26
       words of 2^21 samples (fast reference), and the RTL in Verilator over
       the same cases. t, t², s and t³ lines 3.49, 3.46, 3.49 and 3.51 dB over
       the floor, so the return adds no tone.
   * - F6
     - major
     - The requantizer's reset loads data words (204 flops with no
       sky130_fd_sc_hd cell), and P wraps silently outside 16 to 31 with no
       guard on NINT.
     - Reset to constants only, P held at 3 while the pipeline fills, NINT
       below 23 or above 24 moved to the nearest legal word in the requantizer
       and refused with a STATUS error bit in the register block.
     - tests/test_requant.py maps every flop with Yosys (469 dfrtp, 72 dfstp).
       Logic bench requantizer_range 4. Control logic tests of the NINT error
       bit.
   * - F7
     - serious
     - Jitter with SR2: 6.15 ps at the first-cut loop from quantization alone,
       3.8 ps at best within the bandwidth and margin rows.
     - None with SR2. The jitter row is recorded out of reach with three
       attempts.
     - Model bench jitter_ps by source at tt (model estimate). 6.96 ps at tt in
       the last CI run, most of it from quantization. Three attempts, 7.01,
       5.38 and 5.21 ps, are in the note on jitter with the second-order
       requantizer. Open (pll:spec:jitter).
   * - F8
     - minor
     - The oscillator's wells load VTUNE with 46 to 52 mVpp at 2·f0.
     - A 1 pF decoupling capacitor on VTUNE inside the oscillator, counted in
       C3. More would move the filter's upper pole below the margin row's need.
     - Oscillator bench ripple 79, 65 and 92 mVpp at tt, ss and ff through the
       filter (schematic), higher than before because the filter's own C3 left.
       Open (loopfilter_pole_placement). Loop bench, ten transistor cycles with
       LIN high: vtune_ripple_2f0_mv 66.5, 55.1 and 74.4 mVpp at tt, ss and ff
       (schematic).
   * - F9
     - minor
     - The loop bench presets the highest band below the target, not the
       nearest.
     - Preset as the band search does, the nearer of two bands to VMID.
     - tests/test_loop_bench.py (band picking). The loop bench presets band 9,
       13 and 5 at tt, ss and ff, 52.5, -73.1 and -47.8 mV from VMID
       (schematic).
   * - F10
     - serious
     - The settling run misstates the transistor loop: the whole transistor
       loop settles in 3.76, 2.26 and 2.95 us against 2.78, 3.53 and 2.04 us,
       with VTUNE 27 to 147 mV lower, because the oscillator in the loop runs 2
       to 11 MHz faster than a fit from an ideal VTUNE source.
     - Bands, presets and Kvco come from oscillator runs with VTUNE fed through
       the filter and the oscillator loaded by its divider cell and buffer. A
       320 ns run lets the oscillator's own bias settle, and a 100 ns run at
       the lock VTUNE centres the fit. The gap came from that bias settling
       (+7.6 MHz at tt), the trapezoidal step (0.9 MHz) and the ripple (0.03
       MHz), and every transistor run now takes steps of T/50.
     - Loop bench at tt, ss and ff in the CI run at 45cd71f (extracted PFD and
       pump, the rest schematic): model_err_pct 3.71, 4.96 and 4.47 %, settling
       3.83, 3.50 and 2.11 us, and the ten transistor cycles correct a 197 ps
       step by -70.1, -65.4 and -53.2 ps against the model's -66.0, -53.9 and
       -64.2 ps. In the CI run at b52047b (schematics) the ten cycles ran
       within 0.04, 0.11 and 0.11 MHz of the fit. The whole transistor loop has
       not run with the present circuits (loop_full_verdict).
   * - F11
     - minor
     - Start-up loop gain at ss in band 0 is 1.85.
     - Wider cross-coupled pairs (120 and 240 um), the NMOS pair LVT so that
       the tail keeps headroom at slow and cold.
     - Oscillator bench startup_gain 2.96, 2.50 and 3.21 at tt, ss and ff, and
       1.64 at ss_cold (schematic).
   * - F12
     - serious
     - A pump held to 3 % between UP-leading and DN-leading gains over 0 to 100
       ps can still depart 14.9 ps from a straight line over ±1 ns.
     - The drawn pump's row is its departure from a least-squares line over ±1
       ns with UP and DN driven as the PFD drives them, at most 5 ps; the PFD's
       row is its reset overlap, 150 to 400 ps.
     - Charge pump bench on the schematic, project row pump_linearity (the
       schematic pump held to the drawn pump's 5 ps): 1.81, 2.06 and 2.04 ps at
       tt, ss and ff, and 1.81 ps at ss_cold, 3.27 ps at ff_hot_low, 2.65 ps at
       ss_passives_low and 1.42 ps at ff_passives_high (outside CI). The drawn
       pump on its extraction: signoff run signoff/chargepump.toml,
       pump_linearity 3.40, 4.49 and 3.33 ps at tt, ss and ff (merged
       extraction, UP and DN from the PFD's output stage at four times its
       size, against 5 ps).
   * - F13
     - serious
     - A synchronous requantizer reset sees no DIV edge at power-up, so every
       DIV-domain flop stays unknown and an all-zero LFSR stays zero.
     - Reset asserted asynchronously to constants (dfrtp and dfstp) and
       released through a two-flop synchroniser on DIV (rtl/reset_sync.sv).
     - Icarus reset cases with DIV stopped for the whole reset: no unknown
       output (tests/test_requant.py, and the whole logic in the control
       bench's reset test, row reset_unknowns).
   * - F14
     - major
     - A word that changes mid-period leaves some stage with an odd input sum,
       so no legal s_d returns t_d and the sum check counts an error.
     - The stage takes the nearer value of the right parity as its new
       reference (ties by its LFSR bit), and the sum check leaves out periods
       in which a stage saw two words.
     - Bit-exact cases with the new word arriving after odd and even counts and
       the hops at 2.40 GHz both ways (tests/test_requant.py, logic bench): 20
       two-word periods left out, later periods exact.
   * - F15
     - minor
     - SR3's route to 1.5 ps rested on MASH 1-1-1 figures; with SR2's penalty
       it would leave about 2 ps.
     - Model SR3 before claiming its figure.
     - Not built yet: the third-order requantizer follows once the
       specification stands (stretch row jitter_sr3, pending as stretch_rows).
   * - D1
     - serious
     - The first drawn PFD: wiring doubles every stage of its five-stage reset
       loop (12 to 41 fF a net in one long row), so the reset overlap reads
       610, 762 and 483 ps at tt, ss and ff on the extraction against 150 to
       400 ps, and the schematic alone had 8.5 ps of margin at ss.
     - A second drawing pulls the flop's output gate down by the reset
       directly, which leaves three stages in the loop, sizes the loop for its
       wiring, and places it in the middle of three rows (about 70 fF a loop).
       Its schematic alone moved the loop (D4), so the loop's configuration
       simulates its extraction.
     - signoff run signoff/pfd.toml in CI: pfd_overlap on the extraction (note
       on the PFD layout). Single run at commit bc53004: 266.3, 344.9 and 203.3
       ps at tt, ss and ff.
   * - D2
     - serious
     - The first drawn pump: the make-before-break drivers' latch nets carry
       about 200 fF of wiring against 1 fF in the schematic, so the 250 ps
       later pulse ends before the sequence does, and pump_linearity reads 257
       to 323 ps on the extraction.
     - The latch nets stay in the channel between the two driver rows (18 to 25
       fF), and the devices that open the dummy switches are widened, with
       matching stacks to keep the zero-width offset small. The bench drives
       the pump from the PFD's output stage at four times its size for the
       row's 40 ps edges.
     - signoff run signoff/chargepump.toml, pump_linearity 3.40, 4.49 and 3.33
       ps at tt, ss and ff (merged extraction, UP and DN from the PFD's output
       stage at four times its size, against 5 ps).
   * - D3
     - major
     - Magic extracts each finger as a device: the drawn pump comes out as 580
       devices against the schematic's 133 instances, and its benches take 8 to
       10 times as long (a lock cycle 49.6 against 17.7 CPU s).
     - layout/merge_parallel.py writes each group of identical parallel fingers
       as one device of m units with its junction areas averaged, keeping every
       wiring capacitor, and both configurations simulate that netlist after
       signoff matches it to the schematic.
     - tests/test_merge_parallel.py. Charge pump bench at tt on the extraction:
       3.40 ps and 43 CPU s merged against 3.44 ps and 272 CPU s unmerged.
   * - D4
     - serious
     - The second drawn PFD in the loop's configuration. Its extraction stopped
       the pump bench's linear-mode PWIN sweep (rstw from a minimum inverter
       over 17.9 fF reached only 1.36 to 1.40 V in the runt reset cycles), its
       delay D ran about 0.6 ns long (7.6 to 12.1 fF on each ramp node), and a
       trial trim search ran to code 31. Its schematic, sized for wiring it
       lacks, moved the trim to codes 27 and 28 and the ten transistor cycles'
       correction to +2.3 ps at tt.
     - Mended for the extraction: the window flop's clock inverter and its
       dummy at 1.26/2.52 um, shorter delay resistors with the two halves of D
       unequal (12.6 and 17.4 um) so that EARLY's threshold meets the null of
       code 16, the window NAND's pull-ups at 2.52 um with a dummy NAND on the
       other reset inputs. The cell pfd of the loop's configuration carries its
       layout key. The pump bench's DIV-leading linear-mode PWIN sweep stops at
       its first set cycle, and its lock runs read their charge over a window
       that closes 5.5 ns after REF (notes on PWIN, EARLY's threshold and the
       pump bench's window on the extracted PFD).
     - tests/test_pump_bench.py. Single runs at commit bc53004 on the
       extraction: pump bench spe_ps 0.53, 8.14 and 4.15 ps at codes 15, 16 and
       16 at tt, ss and ff, PWIN set and clear on both sides; loop bench at tt
       and ss locked, corrections -70.1 and -65.4 ps against the model's -66.0
       and -53.9 ps. CI run figures in the README.
   * - D5
     - serious
     - The drawn pump in the loop at ss: the ten transistor cycles took back
       +2.98 ps of a 196 ps step against the model's -54.1 ps (locked 0). The
       bench started the model from the filter's voltages at the first REF
       edge, which with LIN high falls 2.6 ns into the cycle's DN pulse, so CP
       read 85 mV low and the model drifted -64 ps without a step.
     - Mended in the loop bench: the model starts from the filter's means over
       2 ns before the cycle's earlier edge (note on the ten transistor cycles
       with the drawn pump at ss). Replayed on the failing runs' own logs, ss
       corrects -60.9 ps against the model's -54.5 ps and ff -48.4 ps against
       -62.3 ps.
     - tests/test_loop_bench.py (quiet_state) and tests/test_loop_model.py
       (state_from_quiet); the loop bench at ss, tt and ff in CI.
   * - D6
     - major
     - The pump bench's held linear-mode curve at ss with the drawn pump
       departed 31.3 ps from its line, with only its ends at +-1 ns off. The
       drawn pump's up current stops 0.46 ns after UP falls (0.33 ns on the
       schematic of the same sizes), so at +1 ns it flowed until 4.74 ns after
       REF, past the charge window's end at 4.6 ns, and 13 fC fell into the
       next cycle's window.
     - Mended in the pump bench: each lock run reads its charge over a window
       that closes 5.5 ns after REF (D4). With a 5.2 ns window on the held runs
       alone, on the PFD's former schematic, the curve departed 0.44, 0.85 and
       4.45 ps at tt, ss and ff (note on the held curve's window with the drawn
       pump at ss).
     - tests/test_pump_bench.py (window); the pump bench at tt, ss and ff in
       CI.
   * - D7
     - major
     - Samples at ss ended 48.4 ps from EARLY's threshold at code 31, from
       minimum ramp comparators and arbiter selectors and merged pump arrays
       without mult.
     - Wider XO1, XSU3, XSD3 and XLI1; mult beside m.
     - Pump bench samples at every corner.
   * - D8
     - minor
     - spe_ps and bw_mhz were unexplained, so met rows could read as missed:
       REF settles about 1.85 ns after DIV, and bw_mhz is the open-loop unity-gain
       frequency.
     - Both rows say what they measure.
     - README results table.
