# P unknown while DIV is stopped in reset

## What failed

The Icarus reset test of the whole logic top (`benches/control/reset_tb.sv`) counts 3 unknown outputs: P at each of the three checks made while DIV is stopped. Every other output is known from the moment reset is asserted, and P is known once DIV runs.

## Cause

rtl/requant2.sv loads P from the frequency word on its asynchronous reset. The word comes from the handshake's DIV-side register, which is reset by the same edge, so the simulator may load P before the word is known. With DIV stopped nothing loads it again.

## Fix

The requantizer's reset to constants (design review F6 and F13) removes it. Until that lands, the reset test stays failing and its pytest case is a listed miss.

## Run

`benches/control_bench.py`, reset test.
