# No reset edge at time zero

## What failed

The first run of the new trace bench in Icarus gave P unknown on every one of 100,000 edges. Built with Verilator, the same bench then read P as 0, not 3, while reset was asserted, although every value after the release matched.

## Cause

The asynchronous resets are written as `always_ff @(posedge clk or negedge rst_n)`, which acts on the falling edge only. The bench declared rst_n with a starting value of 0, and a declaration's value gives no edge, so Icarus never reset the flops. Verilator starts every variable at 0, so the synchroniser's output, which resets the core, never fell either.

## Fix

The bench starts rst_n at 1 and asserts it at 1 ns, with DIV stopped and the word unknown. Verilator builds take `--x-initial-edge`, which gives the edges that an event-driven simulator sees at time zero. A test builds the bench with both simulators and compares their traces value for value.

## Run

tests/requant2_tb.sv in Icarus (100,003 unknown values before, none after) and in Verilator (P under reset 0 before, 3 after), against the register-level reference.
