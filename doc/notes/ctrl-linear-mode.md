# Linear mode of the PFD in the logic

The loop acquires lock with the PFD in its tri-state mode and then moves the PFD to its linear mode, in which the pump's charge per cycle is a straight line in the phase whatever the mismatch of its currents. The output `lin` of pll_logic drives the PFD's LIN input. It is low through reset, band search and acquisition, rises after the lock detector declares lock, and stays high through the trim and after it. It falls at once on loss of lock, on a new search and whenever HOLD is asserted, so acquisition always runs in the tri-state mode. A new word near the old one, or a TRIM write, starts the trim again with LIN high.

In the linear mode the loop locks with REF near DIV + D/2, where D (2.5 to 4 ns) is the PFD's own delay. The divider takes this phase step so that the loop does not have to. As the switch starts, the module phase_step lowers P by one for CTRL[8:6] DIV samples, so DIV arrives that many VCO periods early, and LIN reaches the PFD four REFCK cycles later. Set the phase step to the whole number of VCO periods nearest D/2: 3 for D = 2.5 ns, 4 for 3 ns and 5 for 4 ns, over the whole output range. The note on the VTUNE kick at the switch gives the reason and the figures.

## Registers

| Address | Register | Bits | Field | Reset | Use |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 1 | 0 parks the sequencer with HOLD asserted |
| 0 | CTRL | 1 | auto calibration | 1 | band search after reset and after a far word |
| 0 | CTRL | 2 | relock | 1 | search again after loss of lock |
| 0 | CTRL | 4:3 | modulator order | 2 | 3 is reserved |
| 0 | CTRL | 5 | linear enable | 1 | raise LIN after lock; with 0 the loop stays in the tri-state mode and trims there |
| 0 | CTRL | 8:6 | phase step | 4 | VCO periods that the divider advances at the switch; 0 turns the step off |
| 1 | NINT | 4:0 | integer part | 24 | shadow, committed by the next FRAC write |
| 2 | FRAC | 15:0 | 2^16·alpha | 6554 | commits NINT and FRAC together |
| 3 | BAND | 3:0 | band code | 0 | used when bit 8 is set |
| 3 | BAND | 8 | override | 0 | skip the search and close the loop on the code |
| 4 | TRIM | 4:0 | trim code | 16 | used when bit 8 is set |
| 4 | TRIM | 8 | override | 0 | skip the trim |
| 5 | ICP | 2:0 | pump scale | 4 | used when bit 8 is set |
| 5 | ICP | 8 | override | 0 | replace the scale taken from the word |
| 6 | STATUS | 0 | locked | 0 | |
| 6 | STATUS | 1 | loss of lock | 0 | sticky, cleared by writing 1 to this bit |
| 6 | STATUS | 2 | cal_done | 0 | |
| 6 | STATUS | 3 | cal_fail | 0 | the target lies outside every band |
| 6 | STATUS | 4 | trim_done | 0 | |
| 6 | STATUS | 5 | word error | 0 | the last FRAC write found NINT outside 23 to 24 and committed nothing |
| 6 | STATUS | 6 | lin | 0 | LIN as driven to the PFD |
| 6 | STATUS | 11:8 | band | 8 | band in use |
| 6 | STATUS | 20:16 | trim | 16 | T in use |
| 6 | STATUS | 26:24 | scale | 4 | S in use |

CTRL resets to 0x137. Any write to CTRL or BAND restarts the sequence from the settling wait. CTRL bits 5 to 8 and STATUS bit 6 came with the linear mode, and the rest of the map is unchanged.

## Timing

| Event | REFCK cycles | Reason |
|---|---|---|
| lock flag to the divider's request | 2 | sequencer state and its output register |
| lock flag to LIN | 7 | four more cycles, so that the shorter periods reach the PFD with LIN |
| LIN to the trim's start | 512 | the loop settles after the switch |
| LIN to the trim's first decision | 10425 to 10520 | the trim's own settling and first window |
| PWIN ignored after LIN rises | 64 | REF starts at the edge of the linear-mode window |

With the phase step on, every 64-edge mean of the phase error after LIN is within 10 ps of its final value. With the step turned off the loop takes 256 cycles to get there, so the wait of 512 cycles (5.12 µs) before the trim covers both.

With the phase step on, the loop model shows no PWIN pulse at the switch for D of 2.5 to 4 ns. With it off the model shows 2 or 3 pulses within a few cycles of LIN (the last 3 cycles after it in l1_switch), because REF starts at the DIV edge of the window. PWIN therefore reaches the lock detector masked for 64 cycles after LIN rises. The edge difference is still checked through the mask. The mask is not started again when LIN falls, because LIN falls only when the loop is being acquired again.

## Runs

Control bench (`benches/control_bench.py`), RTL in Icarus around the loop model at its nominal parameters with its nominal linear curve (D = 3 ns), no transistors. Every case passes:

| Case | Result |
|---|---|
| l1_switch | LIN 7 cycles after the lock flag, trim started 512 cycles after LIN, oscillator phase moved 147 ps against 160 ps expected (4 VCO periods less D/2), VTUNE kick -23 mV, no PWIN pulse, lock held |
| l1_switch, step off | phase moved -1565 ps against -1500 ps, VTUNE kick +242 mV, 2 PWIN pulses inside the mask, settled after 256 cycles, lock held |
| l2_relock | a word step from 2.41 to 2.45 GHz drops LIN 4 cycles after the write, and an oscillator jump of -40 MHz in lock drops it 24 cycles later through a loss of lock. Each time the search runs with LIN low, and LIN rises 7 cycles after the new lock flag |
| l3_tristate | with CTRL[5] cleared, LIN and STATUS bit 6 stay low throughout, and the trim lands on 15 against a tri-state null of 16.0 |
| r4_trim_240, 241, 245 | the trim in the linear mode lands on 16, 15 and 15 against a null of 16.0 |
| r8_trim_short | up current 3 % short: 21, 21 and 21 against 20.9 |
| r8_trim_long | up current 3 % long: 11, 11 and 11 against 11.2 |
| s1_skew | lock held through the switch with REFCK skewed by -1 to 1 ns |
| r5_sweep | 62 landings, lock held through every switch, VTUNE inside the window with 0.187 V to spare, highest 20-cycle mean after a switch 1.059 V |

The full lengths (`benches/control_bench.py --full`, 582 CPU s) pass as well. R4 runs 2 ms after lock at 2.40, 2.41 and 2.45 GHz, and T holds at 16, 15 and 15 after trim_done with no line near 195 kHz. R5 steps 1 MHz over 242 landings with lock held through every switch, a settled margin of 0.159 V at 2.342 GHz and a highest 20-cycle mean of 1.071 V after a switch. Every other case gives the same figures as in the default run.

The null in the linear mode is the trim code at which the model's mean REF-to-DIV offset sits on EARLY's threshold (-D/2), with the requantizer's own sequence. Lock from reset release (`benches/control_bench.py --lock`) takes 14.79 µs, from the phase error judged at the linear-mode lock point. The lock flag comes at 14.61 µs, LIN at 14.67 µs, and the phase error is within 50 ps of the tri-state lock point at 13.61 µs.

The control bench takes 249 CPU s inside the logic bench, which takes 329 CPU s in all (`signoff sim signoff/pll.toml logic`, every logic row met). The CPU time of a run varies by about 10 % on a loaded machine.
