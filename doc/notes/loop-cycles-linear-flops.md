# Linear-mode flops at the start of the ten cycles

## What failed

With the transistor probe started from a `.nodeset` (see the note on the loop bench's CPU time), the ten cycles at ss took back -89.7 ps of the step, against -40.8 ps in the CI run, while their deck differed from CI's only in the last digit of one preset. Their DIV edges had parted by 11 ps after two cycles and by 51 ps after ten.

## Cause

The PFD's linear-mode flops (XAF and XHF, outputs `aq` and `hq`) have no input edge at the operating point of the transistor loop, so either state is a solution. The deck cleared the state flops (`uq`, `dq`) but not these two, and the solver chose:

| Corner | Probe of the CI run (gmin and source stepping) | Pump curve with LIN high | Probe from the pump curve's `.nodeset` |
|---|---|---|---|
| tt | cleared | cleared | cleared |
| ss | cleared | set | set |
| ff | set | cleared | cleared |

With the flops set, the delay chain behind them (`divh`, `divd`, `late`) starts high, and the first cycle's pulses change: at ss CP stood 76 mV lower 6 ns after the first REF edge, and every later cycle followed from there. The ten cycles' correction at ff in the CI run (-47.4 ps) came from flops left set.

## Fix

The transistor runs preset `aq` and `hq` to 0 with the state flops, so the PFD starts cleared at every corner whatever the solver picks. The settling run is unchanged. LIN is low there, which holds AF clear, and both flops came out cleared in its probe at tt, ss and ff.

| Ten cycles, same settling run | correction (ps) | model (ps) | step (ps) | power (mW) | ripple (mVpp) |
|---|---|---|---|---|---|
| ss, CI run (cleared by the solver) | -40.81 | -54.67 | 196.13 | 20.426 | 55.14 |
| ss, `.nodeset` from the pump curve (set) | -89.70 | -54.67 | 196.13 | 20.429 | 54.63 |
| ss, preset cleared | -40.81 | -54.67 | 196.13 | 20.426 | 55.14 |
| ff, CI run (set by the solver) | -47.39 | -63.38 | 197.10 | 23.135 | 74.39 |
| ff, `.nodeset` from the pump curve (cleared) | -23.67 | -63.37 | 197.09 | 23.132 | 74.50 |
| ff, preset cleared | -23.67 | -63.37 | 197.09 | 23.132 | 74.50 |
| ff, preset set | -47.39 | -63.38 | 197.09 | 23.135 | 74.39 |

Miscounts were 0 in every run. Preset set, the ff run gives back the CI run's figures, so the flops' state alone accounts for the change.

## Run

`benches/pll_bench.py loop` at ss and ff (schematic), and the part of the bench after the settling run rerun on that run's waveforms with the presets in the table.
