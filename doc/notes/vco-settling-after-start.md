# Oscillator frequency drift after start

## What failed

Short oscillator runs misread the frequency that the oscillator settles to. In band 9 at VMID at tt, with VTUNE fed through the loop filter, the frequency timed from 10 to 20 ns after the start pulse was 2406.3 MHz. It fell to 2404.1 MHz at 40 ns and was still rising at 400 ns, at 2408.2 MHz. The loop bench fits its oscillator model from runs of that length, which is one source of the 2 to 11 MHz gap between the settling run and the transistor loop (design review F10).

## Cause

Three slow nodes were disturbed at start-up, when the tank's common mode rises from its rest value (0.93 V at tt) to its running value (1.07 V).

- The open bank plates hung from a long pfet. It conducted harder when the plate swung above vcm than below, so the plates' mean sank from 0.92 V to 0.64 V over 400 ns, with a time constant set by 80 kOhm or so and the bank capacitor. Near the end the troughs reached below ground.
- The varactor bias ladder passed 10 µA, so vbias1, which also carries the closed plates and the sources and drains of two varactor segments, was pushed from 0.35 V to 0.44 V and took hundreds of nanoseconds to return.
- The coupling capacitors of the varactor gates and VTUNE were charged for the rest common mode and had to recharge through the 10 kOhm gate bias and through R3, each with about 20 ns.

## Fix

- Each bit's plates now hang from a bit bias node through 20 kOhm of res_high_po, which conducts alike both ways. An open plate settles on vcm within 10 ns and stays there.
- The ladder passes 40 µA. vbias1 stays within 3 mV of 0.35 V.
- The osc bench starts every case with the tank at its running common mode, found once a corner from band 8 at VMID, and times the oscillator from 30 to 40 ns. The gain bench and the functions frequency() and tuning() do the same.

| Run, tt, band 9, VMID | 10 to 20 ns | 40 to 50 ns | 160 to 170 ns | 250 to 260 ns |
|---|---|---|---|---|
| long pfet plate bias, 10 µA ladder, rest start | 2406.3 MHz | 2404.1 MHz | 2405.8 MHz | 2407.0 MHz |
| resistor plate bias, 40 µA ladder, rest start | 2408.2 MHz | 2407.7 MHz | 2411.6 MHz | 2412.4 MHz |
| as above, started at the running common mode | 2415.1 MHz | 2413.7 MHz | 2412.9 MHz | |

The bench's own run, timed from 30 to 40 ns, read 2414.1 MHz, 1.2 MHz above the 160 ns figure, which is the residual settling of the gates and of VTUNE. Each point's drift between the two halves of its timing window is printed as drift_max_mhz.

## Runs

Single oscillator runs of 150 to 400 ns with the bench's deck at tt, band 9, CP at VMID (0.85 V), schematic, with the plates, vcm, vbias1, the gates and VTUNE probed.
