# Unknown modulus logged at time zero

## What failed

The requantizer's log of the first transistor run began with the line "1 x", and the lock measurement stopped on it as an unparsed line.

## Cause

DIV leaves the operating point high in the transistor loop, so the input bridge gives the logic a rising clock edge at time zero. The wrapper logged that edge before its own start-up reset had loaded P.

## Fix

The wrapper logs an edge only once its start-up reset is done. The measurement still fails on any line it cannot read.

## Run

`benches/pll_bench.py` transistor cycles at tt, before and after the change.
