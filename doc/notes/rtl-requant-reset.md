# Requantizer reset loaded data and needed a clock

## What failed

Three faults lay in the first requantizer's reset.

- Its asynchronous reset loaded data: each stage's input register took word >> j. Synthesis left 204 flops as `$_ALDFF_PN_`, for which sky130_fd_sc_hd has no cell, and simulation and gates disagree if the word moves while reset is asserted.
- The state that reset loaded (x_j = word >> j, d_j = 0) is not one the stage rule can reach for an odd word, so a stage could not return t_d to its reset value, and period sums failed from the first period on.
- Making the reset synchronous instead would not work, because DIV comes from the oscillator through the divider and does not run during reset. Every DIV-domain flop would then stay unknown in Icarus, and an LFSR that powers up as all zeros would stay there.

## Cause

The reset tried to put the pipeline in a running state with the word already in it, to save the fill time of 17 cycles.

## Fix

Every flop now has an asynchronous reset or set to a constant: the sample registers and their tags to zero, the running sums and references to zero, the LFSR to its seed and P to 3. rtl/reset_sync.sv asserts the reset at once and releases it on the second DIV edge. The word then enters stage 0 whole on the next edge, and P stays at 3 (modulus 19) until the first sample has passed stage 15, 19 DIV edges after the release.

The loop runs start from preset codes with the pipeline already running, so the d_cosim wrapper (benches/cosim/requant2_cosim.sv) clocks its core through the fill in zero simulated time after each release.

## Run

tests/test_requant.py synthesises rtl/requant2.sv with Yosys and maps its flops to the tt library of sky130_fd_sc_hd: 469 flops map to sky130_fd_sc_hd__dfrtp_1 and 72 to sky130_fd_sc_hd__dfstp_1, and none is left over. The same script on the first requantizer leaves 204 `$_ALDFF_PN_` unmapped. In Icarus, the reset cases of tests/test_requant.py and of the logic bench hold DIV stopped through a reset asserted with the word unknown, pulse reset between two edges and hold it over three or four edges. P reads 3 under reset and matches the register-level reference on every edge after it, with no unknown value.
