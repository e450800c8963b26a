# Bus writes lost while reset is released

## What failed

In the first control bench runs every case that set its word at start-up ran at the reset word (2.41 GHz) instead. The band override case locked when it should not have.

## Cause

The registers leave reset two REFCK edges after rst_n rises, through the reset synchroniser. The bench wrote NINT and FRAC on the first two edges, which the registers ignored.

## Fix

The bench waits four reference cycles after rst_n before its first write. Note that your own start-up code must do the same.

## Run

`benches/control_bench.py --case r3_band_off`, nominal loop model.
