# Divider bench CPU time

## What failed

The first form of the divider bench took 789 CPU seconds at tt, more than three times the 4 minutes a corner that CI can give it. It counted 90 periods at each of 1.9 and 2.9 GHz and 14 at 2.41 GHz, at a step limit of 16 steps a cycle.

## Cause

The step limit did not set the step. ngspice cuts trtol to 1 as soon as a deck holds an XSPICE device, and the word sequencer is one, so the truncation error held the step to about 24 a cycle. Each time point then took about 5.5 Newton iterations. The deck also ran on Sparse 1.3 rather than KLU, and its operating point, with both clock pins at the common mode, failed gmin stepping and needed source stepping (about 6000 iterations).

## Fix

The deck sets `.option klu xtrtol=7`, which restores the usual trtol for the XSPICE devices, and the tank sines start at their peaks, so the operating point sees an unbalanced clock. Past that point the CPU time follows the number of input cycles rather than the step, because a larger step costs more iterations a point. The bench therefore runs each fixed modulus for two periods and the random sequence for 14, at 12 steps a cycle.

| Short case, 520 input cycles at 2.9 GHz, tt | Time points | CPU s |
|---|---|---|
| Sparse, trtol 1, 16 steps a cycle (first form) | 13489 | 94 |
| Sparse, trtol 1, 10 steps a cycle, reltol 5e-3 | 5616 | 53 |
| KLU, otherwise as above | 5616 | 46 |
| KLU, sines starting at their peaks | 5616 | 39 |
| KLU, sines at their peaks, `xtrtol=7`, 12 steps a cycle, reltol 1e-3 | 6596 | 38 |

CPU times on the shared machine vary by about 10 %. A run of the whole bench at 100 steps a cycle at tt gave the same counts, margins within 20 ps and a supply current within 0.1 %.

## Runs

`benches/pll_bench.py divider --corner tt`, before and after the change, and the short case above with ngspice's `rusage`. The whole bench now takes 116 to 232 CPU s a corner at tt, ss and ff under `signoff sim`, ff being the slowest. All figures come from the schematic.
