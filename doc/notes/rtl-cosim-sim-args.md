# d_cosim plusargs and logging

## What failed

The first demo deck passed the log file name as a plusarg (`"+log=requant2_moduli.log"` in the d_cosim model's sim_args). ngspice stopped while reading the netlist with "Undefined parameter [requant2_moduli.log]". In the same run, Icarus refused the wrapper's `$fstrobe` call, because its argument was an expression (`p + 16` and `$realtime`), and no log was written.

## Cause

ngspice's parameter parser reads every `name=value` pair on a `.model` line, including those inside quoted sim_args strings, and tries to evaluate the value. A number such as `+nint=24` survives unchanged, but a file name does not. Icarus accepts only plain signals as `$fstrobe` arguments.

## Fix

The wrapper always writes `requant2_moduli.log` in the folder where ngspice runs, and only numeric plusargs (`+nint=`, `+frac=`) are passed through sim_args. The logged modulus is a continuous net and the edge time a variable set just before `$fstrobe`.

## Run

A demo deck of the requantizer behind bridges (since replaced by the logic bench's run of the wrapper), before and after the change. After it, the demo logged 30 edges that matched the analog P levels.
