# Oscillator input read as one capacitor

## What failed

Once the loop filter's own C3 was removed and the oscillator's VTUNE input became C3, the loop bench stopped at its filter AC run with "the filter fit misses the AC run by 2.3 %" at tt.

## Cause

The bench fitted R1, C1, C2, R3 and C3 to the filter loaded by the oscillator, up to 100 MHz, with a 2 % limit. The oscillator's input is not one capacitor. Read from the CP-to-VTUNE transfer through R3, its capacitance falls from 2.47 pF below 300 kHz to 2.29 pF at 10 MHz and 2.24 pF at 100 MHz, with a loss peak near 4 MHz. The 10 kOhm gate bias of each varactor segment holds the gate-to-well capacitance in place only below a few MHz. The filter alone, whose C3 is now the 24 fF wire load, still fits within 0.01 %.

| Fit of the loaded filter, tt, band 9 | Largest error |
|---|---|
| 10 kHz to 100 MHz, five elements | 2.3 % |
| 10 kHz to 30 MHz | 2.2 % |
| 10 kHz to 10 MHz | 2.4 % |

## Fix

The filter's elements come from the fit of the filter alone. The capacitance at VTUNE is the mean of Re((1/H − 1)/(j·2πf·R3)) between 100 kHz and 4 MHz, the decade below the crossover up to the lower true pole, and the bench stops if it spreads by more than 10 % there. At tt that gives 2.45 pF, of which the oscillator adds 2.42 pF. The loop model and the settling run's oscillator model take that value.

## Run

`benches/pll_bench.py loop` at tt up to the filter AC run, schematic, and the fits above on its AC table.
