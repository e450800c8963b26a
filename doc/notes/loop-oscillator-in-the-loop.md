# Oscillator in the loop runs faster than its preset fit

## What failed

The whole transistor loop of the first landing locked at tt, ss and ff but settled in 3.76, 2.26 and 2.95 us against the settling run's 2.78, 3.53 and 2.04 us, and its VTUNE settled 90, 27 and 147 mV lower. Its oscillator ran 2 to 11 MHz faster than the fit the settling run used, which came from oscillator runs of 40 ns with an ideal VTUNE source.

## Cause

Runs of the present oscillator (0.5 pF of decoupling at VTUNE, open plates on the tank common mode) at tt in band 9, each testing one candidate with the others held:

| Candidate | Run | Effect on frequency |
|---|---|---|
| Slow settling of the oscillator's own bias | ideal VTUNE at 0.843 V from the operating point, against a run of 640 ns | +7.6 MHz (2402.9 MHz at 5 to 20 ns, 2410.5 MHz settled) |
| VTUNE ripple through R3 and C3 | ideal VTUNE against the filter with 100 pF at the pin, same VTUNE | about +0.03 MHz |
| Divider's load and its modulus | first divider cell against the whole divider at P = 8 and P = 3 | +0.006 MHz or less |
| Bias shared with the pump | IB_AMP into 40 kOhm against the pump's amplifier | below 0.001 MHz |
| Supply | every run feeds VDDA from one ideal source | none possible |
| Time step of the trapezoidal rule | 7 ps against 8.3 ps (T/50) | +0.9 MHz |

The bias that settles slowly is the oscillator's own. When the tank starts, its swing shifts the DC of every AC-coupled node: the open bank plates fall by up to 300 mV through their weak pull-ups to the common mode, and the varactor gates and the bias ladder move by 70 to 90 mV and return through 10 kOhm and the ladder's 30 to 65 kOhm with the coupling capacitors. The frequency then rises with a time constant of 200 to 400 ns. Plate 3 of band 9 still moved by 57 mV between 400 and 640 ns, but the frequency at 640 ns was within 0.02 MHz of a run of 1.4 us. A run of 40 ns never sees this, while the loop, which runs for microseconds, does.

The step size matters because trapezoidal integration slows an LC tank by (w h)^2 / 12, 3.1 MHz at T/50. The transistor loop took steps below T/50 (mean 7.8 ps), because XSPICE holds the truncation tolerance at 1 while the requantizer runs in d_cosim. The 2 f0 ripple, 57 mVpp with the first-cut oscillator, is now 35 mVpp in the loop and moves the frequency by only about 0.03 MHz.

## Fix

The loop bench fits the settling run's oscillator from one run of its own at the corner (benches/decks/osc_steady.sp): the oscillator with its bias, the first divider cell and the output buffer, VTUNE fed from CP through the loop filter. It runs 320 ns at 25 ps steps while the bias settles, measures 40 ns at T/50, steps CP down by 80 mV and measures again 60 ns later, which gives the gain. A second run of 100 ns then starts at the VTUNE that this fit gives for the target, from the first window's node averages, and measures once more; its frequency centres the fit, and its node averages become the preset of the transistor cycles. The second run matters: at ss the first window sat 51 mV above the lock point, and the fit's line missed the frequency there by 1.7 MHz, because the gain from a window 60 ns after a step holds only part of the nodes' own response to VTUNE. The band comes from the oscillator bench's short runs as the band search picks it: the highest band at or below the target at VMID and the next, and the nearer of the two. Every transistor loop run takes xtrtol 7, so its steps stay at T/50 like the fit's.

With the present oscillator (plates on 20 kOhm, a 40 uA ladder) the slow node is vbias1, which starts 60 mV high and returns with a time constant near 80 ns. In band 9 at tt the frequency read at 25 ps steps was 0.22 MHz short of its 600 ns value at 260 ns and 0.06 MHz short at 340 ns, so the settling part was cut from 640 to 320 ns. The polishing run starts from settled nodes and needs 100 ns.

## Run

`benches/pll_bench.py loop` at tt and ss and the runs in the table, schematic. With the fix the ten transistor cycles ran 0.22 MHz slower than the fit at the same VTUNE at tt (1.28 MHz faster before it) and 0.37 MHz slower at ss (0.57 MHz faster without the second run). With the present oscillator and filter, and the settling part cut to 320 ns, they ran 0.04 MHz (tt), 0.11 MHz (ss) and 0.11 MHz (ff) slower than the fit (see the note on the loop bench's figures).
