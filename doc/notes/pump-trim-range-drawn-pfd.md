# Trim range of the mismatch samples on the drawn PFD

## What failed

With the static phase error row held at every corner, the pump bench's ten fixed-seed mismatch samples on the extracted PFD and pump missed 25 ps at ss. Sample 10 ended its trim search at code 31, the top of the range, 48.44 ps from EARLY's threshold, and sample 1 ended at code 21 with 28.29 ps. At ff the samples read 0.06 to 16.18 ps on codes 0 to 31, and at tt (CI run at commit 45cd71f) 0.67 to 24.19 ps on codes 1 to 31.

Over the ten samples at ss, EARLY's threshold less the null of code 16 spread by 95 ps rms. The 32 codes reached about 145 ps either side of code 16 at ss (9.0 ps a code) and 83 ps at ff, so the trim covered about one and a half sigma.

## Cause

Runs that switch mismatch on in one group of devices at a time told the shares apart. Each ran the pump bench's walk to the null of code 16 and its threshold search at ss on the extracted PFD and the merged pump, with seeds 1 to 10. A group's devices were those on its nets in the extraction, and every other device drew no mismatch.

| Mismatch on | Threshold less null of code 16, rms over 10 seeds |
|---|---|
| every device, as the samples drew it | 95 ps |
| every device, the pump's arrays with mult | 71 ps |
| the PFD alone | 62 ps |
| the two delay cells of D | 57 ps |
| their ramp comparators (XO1) alone | 40 ps |
| their resistors alone | 8 ps |
| the rest of the PFD | 25 ps |
| the six select gates | 18 ps |
| the arbiter latch and its filter | 6 ps |
| the output pairs | 6 ps |
| the four state flops | 3 ps |
| the reset NORs and clear inverters | 1.4 ps |
| the pump and bias alone, arrays with mult | 12 ps |

Three faults account for it.

1. Each delay cell switched its ramp with a minimum inverter (XO1, 0.84/1.68 um). The kit gives a 0.84 x 0.15 um nfet 24 mV rms of threshold mismatch, and by estimate from its RC product the ramp crosses mid-supply at only about 0.25 mV/ps at ss. Thirty copies of the cell in one run spread their delay by 2.3 to 2.8 % at tt, ss and ff (61 ps at ss).
2. The arbiter's selectors XSU3 and XSD3 (0.84/1.68 um) drive su3 and sd3 to the latch at the far end of the top row, sd3 over 15 fF of wiring. Their slow edges turned device mismatch into a shift of EARLY's threshold. In a second set of runs on the PFD with fault 1 mended, these two gates alone spread the threshold by 34 ps rms.
3. The merged pump extraction wrote each array of units as one device of m units. The kit's models scale mismatch by the parameter mult, not by m, so each array drew the mismatch of a single unit for all of its units. With the pump alone at tt, Iup/Idn spread over ten seeds by 3.7 % on the merged netlist, 1.1 % on Magic's own extraction of separate units and 0.75 % on the merged netlist with mult. This was an error of the simulated netlist, not of the circuit, and it tripled the pump's share.

## Fix

| Change | Before | After |
|---|---|---|
| ramp comparator XO1 of every delay cell | 0.84/1.68 um | 5.04/5.04 um, spread of 30 cells 0.90 to 1.07 % |
| arbiter selectors XSU3 and XSD3 | 0.84/1.68 um | 2.52/3.36 um, their share 8 ps rms at ss |
| merged extraction (layout/merge_parallel.py) | m | m and mult, as the kit's own schematic symbols write them |
| halves of D | 2 x 12.6 and 2 x 17.4 um | 2 x 12.95 and 2 x 18.45 um |
| window delay | 2 x 15 um | 2 x 15.7 um |
| modeb inverter XLI1 | 0.42/0.84 um | 1.26/2.52 um |

The pump's schematic and the filter's C1 carry mult beside m for the same reason. LVS ignores mult.

The wider comparators shortened each cell by about 4 %, so the resistors grew to keep D, and the first half was shortened against the second to put EARLY's threshold back at the null of code 16.

The faster sd3 edge exposed a fourth fault. sd3 runs beside modeb over 9.4 fF of wiring, and modeb's minimum inverter let each sd3 edge disturb it. The held linear-mode curve at ss then departed from its line by 4.87 ps, against 1.04 ps with the former selectors. Taking that capacitor out of the extraction gave 1.16 ps, and XLI1 at 1.26/2.52 um gave 1.22 ps with the same trim code, so XLI1 is built at that size.

## Figures

The pump bench at every corner with ten samples each, extracted PFD and pump:

| Figure | tt | ss | ff |
|---|---|---|---|
| nominal: spe_ps (code) | 4.80 ps (15) | 3.06 ps (15) | 1.78 ps (17) |
| nominal: threshold less null of code 16 | +5.8 ps | +3.9 ps | -8.4 ps |
| null per code | -7.0 ps | -8.8 ps | -5.0 ps |
| reach of codes 0 and 31 from code 16 | +112, -105 ps | +140, -131 ps | +81, -76 ps |
| samples: threshold less null of code 16, mean and rms | +16.2, 16.4 ps | +18.9, 20.6 ps | +0.1, 14.6 ps |
| samples: spe_ps (codes) | 0.96 to 5.56 ps (9 to 17) | 1.38 to 8.34 ps (10 to 17) | 2.32 to 6.39 ps (10 to 20) |
| nominal: departure of the held curve from its line | 1.18 ps | 1.67 ps | 4.11 ps |

From the samples' mean, codes 0 and 31 lie at least 5.2 sigma away at every corner. The samples' mean sits 10 to 15 ps from the nominal gap at tt and ss, on the side of lower codes, which the reach covers.

## Runs

- The failing samples: `signoff sim signoff/pll.toml pump --corner ss,ff --samples 10` at commit b4764fc.
- The group runs and the delay cell's thirty copies are short scripts outside the project. The group runs used the bench's own walk and threshold search; the cell runs put thirty copies of the cell with mismatch in one deck and took the spread of their delays.
- The pump-alone current ratio: an operating point of the pump with its bias, UP or DN held on, CP at VMID, LIN high and T = 16, on Magic's extraction, the merged netlist and the merged netlist with mult, seeds 1 to 10 at tt.
- The curve with and without the sd3 to modeb capacitor and with the wider XLI1: the pump bench's trim search and held curve at ss on edited copies of the extraction (outside the project).
- The figures above: `signoff sim signoff/pll.toml pump --corner tt,ss,ff --samples 10` at commit 00b5a99.
