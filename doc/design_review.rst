Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each worked concrete cases by hand and with small
numerical models, and reported only faults they could show. The plan was then
fixed. A second reading of the plan and the specification added S1 to S3; no
circuit was simulated for them. No requirement was eased for any fix.

The last column says what covers each case today. "Not built yet" means the
part or the run does not exist, and the case stands on the pending list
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
       adding T_vco·t[n], and VTUNE as 20-cycle means. The model is driven
       with the same N[k].
     - tests/test_loopmeasure.py: a synthetic record with known t[n] reads
       locked at 30 ps and unlocked at 70 ps, the record with N one cycle
       late reads unlocked, and missing or garbled records fail. The loop
       bench at tt (row lock_typical). Driving the model with N[k] is not
       built yet (pll:spec:model_agreement).
   * - R2
     - serious
     - Phase margin of the first filter placement is 45.6°, and about 41° at
       ss with the RC product ×1.33.
     - Zero at fc/6, poles at 4.5·fc and 12·fc, R3 = R1: 63° nominal and at
       least 57° over RC ×0.73 to ×1.33 and loop gain ±20 %.
     - The filter is built with this placement. The gain bench and its
       known-answer test are not built yet (pll:spec:phase_margin).
   * - R3
     - serious
     - A lock detector of ±1 count in 64 cycles passes 37 MHz of error, so a
       loop whose VTUNE has railed still reads locked.
     - A REF-minus-DIV edge difference that is never cleared, plus PWIN from
       the PFD. Locked after 256 clean cycles, lost on a drift of 2 or four
       PWIN cycles. A word that moves the target by over 10 MHz starts a
       search.
     - The PFD drives PWIN. The lock detector and its control bench cases are
       not built yet (pll:spec:control_bench).
   * - R4
     - serious
     - A running up/down trim toggles between two codes and leaves a tone of
       about -43 dBc at 195 kHz.
     - Trim once after lock by binary search of five decisions of 4096
       cycles, then freeze T until loss of lock or a register write.
     - Not built yet (pll:spec:control_bench).
   * - R5
     - serious
     - Band search at 2.34 GHz, ss. Counting moduli up to 28 lands up to
       27 MHz off against a reach of 24.9 MHz, so VTUNE rails.
     - Count at modulus 19, band step at most V/2 at 2.34 GHz, V at least
       55 MHz, VTUNE window 0.45 V to VDD - 0.55 V with VMID at its centre.
     - The oscillator is built to these targets. The oscillator bench and
       the control bench sweep are not built yet (pll:spec:band_overlap,
       pll:spec:control_bench).
   * - R6
     - serious
     - Without pump scaling the crossover runs from 0.57 to 1.40 MHz over the
       corners.
     - A 3-bit pump scale set from the frequency word, and Kvco flat within
       ±8 % over the reachable window.
     - The pump has the scale S. The gain bench is not built yet
       (pll:spec:bandwidth).
   * - R7
     - major
     - A running sum of moduli crossed to REFCK as Gray code can be read up to
       31 VCO cycles off.
     - Every count that crosses domains steps by one.
     - Not built yet (pll:spec:control_bench).
   * - R8
     - major
     - EARLY sampled inside its own decision window moves the trim's null by
       +42 ps.
     - The arbiter holds EARLY as a level until the next REF edge, and the
       logic samples it on the falling REFCK edge.
     - The PFD holds EARLY as a level. The trim case is not built yet
       (pll:spec:control_bench).
   * - R9
     - major
     - Crossing 2.40 GHz with Nint entered at the P register runs about 16
       cycles at the wrong modulus.
     - The word Nint·2^16 + FRAC enters the requantizer whole, and NINT is
       committed with the FRAC write.
     - rtl/requant2.sv takes the whole word. The hop cases of the logic bench
       and the model are not built yet (pll:spec:control_bench).
   * - R10
     - major
     - The transistor loop may need over 30 minutes a corner.
     - Measure it at the first landing, and use the specification's two runs
       in CI if it does.
     - The loop bench prints cpu_s. The README records the figure at tt.
   * - R11
     - serious
     - A second-order quantizer leaves at least 2.6 ps of jitter at 1.0 MHz
       with this filter, against 1.5 ps for everything.
     - None within the specified architecture. The row is expected to stay
       unmet and is recorded as out of reach after three attempts.
     - Not built yet (pll:spec:jitter).
   * - S1
     - serious
     - The lock detector reads the Gray count of DIV edges on the rising
       REFCK edge. In lock the DIV edges sit within T_vco·t[n] (about 370 ps)
       of the REF edges, so samples catch the count as it changes, the
       difference flickers by one, and 256 clean cycles never come.
     - Capture the Gray count on the falling REFCK edge, half a reference
       period from the DIV edges in lock.
     - Not built yet (lockdet_falling_edge_capture). The lock bench must run
       with dithered DIV edges and clock skew swept over ±1 ns.
   * - S2
     - serious
     - Steps of the frequency word under 10 MHz start no search but add up.
       From a landing 20 MHz above VMID's frequency, two steps of 9 MHz need
       38 MHz against a reach of 27.5 MHz, so VTUNE leaves the window.
     - Keep the target of the last search, and search again whenever a
       committed word differs from it by more than the budgeted spare.
     - Not built yet (sequencer_search_reference). The control bench must
       step the word in small steps both ways.
   * - S3
     - serious
     - The fractional spur row is computed from a pump curve of matched
       devices. Trim nulls phase error, not current mismatch, so a trimmed
       part can keep 6 % between up and down currents and a larger kink at
       zero phase.
     - Measure the charge-versus-phase curve after trim in every mismatch
       sample, and compute frac_spur_dbc from the worst curve at the corner.
     - Not built yet (frac_spur_mismatch_curve).
