# P unknown while DIV is stopped in reset

## What failed

The Icarus reset test of the whole logic top (`benches/control/reset_tb.sv`) counted 3 unknown outputs: P at each of the three checks made while DIV is stopped. Every other output is known from the moment reset is asserted, and P is known once DIV runs.

## Cause

The first rtl/requant2.sv loaded P from the frequency word on its asynchronous reset. The word comes from the handshake's DIV-side register, which is reset by the same edge, so the simulator may load P before the word is known. With DIV stopped nothing loads it again.

## Fix

The requantizer now resets to constants and releases its reset through a two-flop synchroniser on DIV (design review F6 and F13). With it the reset test counts 0 unknown outputs.

## Run

`benches/control_bench.py`, reset test, before and after the requantizer's constant reset.
