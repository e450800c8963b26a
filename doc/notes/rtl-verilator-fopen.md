# Verilator build of the trace bench failed

## What failed

The first Verilator build of tests/requant2_tb.sv stopped in the C++ compiler with "expected ')' before ';' token" in the generated file.

## Cause

Verilator 5.046 writes a stray statement end when `$fopen` stands inside a conditional expression (`stimulus = (name == "") ? 0 : $fopen(name, "r")`).

## Fix

The bench opens the stimulus file in an if statement.

## Run

The logic bench's Verilator build, before and after the change.
