# Loop bench figures

The loop bench (`benches/pll_bench.py loop`) shows the closed loop in the two runs that the specification allows in place of the whole transistor loop. At each corner it does the following:

1. The band, as the band search picks it. Short oscillator runs at VMID, with VTUNE fed from CP through the loop filter and the oscillator loaded by the first divider cell and the output buffer, bracket the target (2.41 GHz) between two neighbouring bands, and the nearer one is kept.
2. The oscillator in the loop's surroundings. One run of 320 ns lets the oscillator's own bias settle and measures the frequency at two VTUNE levels, which gives Kvco and the VTUNE load. A second run of 100 ns at the lock VTUNE centres the fit and gives the node voltages that the transistor cycles start from. An AC run gives the filter's elements and the oscillator's input capacitance.
3. The pump's charge per cycle against the REF-to-DIV offset, with LIN low and with LIN high, CP held at the lock level.
4. The settling run with LIN low: bias, PFD, pump and filter on transistors, the oscillator and divider as phase-domain models fitted in step 2, the requantizer as RTL in d_cosim. REF starts 1 ns behind the first DIV edge, and the run lasts 400 reference cycles.
5. The loop model driven with the settling run's logged moduli from the same start, and its largest distance from the settling run's corrected offsets in % of the 1 ns step (model_err_pct, limit 20 %).
6. Ten reference cycles with every block on transistors and LIN high, started in lock from the settling run's end with REF placed 200 ps early against the linear-mode lock. Each DIV period's count of oscillator cycles is checked against its modulus, and the loop must take back part of the step.

locked is 1 when the settling run holds lock (corrected offset within 50 ps of its mean over the last 20 cycles, trend of the 20-cycle VTUNE means under 2 mV), every one of the ten periods counts right, and the step went in and was taken back.

## Results

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| band | 9 | 13 | 5 | short oscillator runs |
| VTUNE preset (V) | 0.902 | 0.732 | 0.847 | settled oscillator runs |
| preset less VMID (mV) | 52.5 | -73.1 | -47.8 | settled oscillator runs |
| Kvco (MHz/V) | 86.34 | 90.28 | 72.55 | settled oscillator runs |
| settled against short run at VMID (MHz) | 4.43 | 2.42 | 3.95 | oscillator runs |
| oscillator input at VTUNE (pF) | 2.42 | 2.92 | 2.59 | filter AC run |
| locked | 1 | 1 | 1 | both runs |
| residual over the last 20 cycles (ps) | 5.3 | 5.6 | 4.6 | settling run |
| VTUNE trend (mV a window) | 0.10 | 0.05 | 0.20 | settling run |
| settling time (us) | 3.47 | 3.45 | 3.45 | settling run |
| model_err_pct (%) | 2.53 | 3.47 | 3.92 | loop model against the settling run |
| lock shift with LIN high (ps) | -1786.9 | -2583.6 | -1274.2 | pump curves |
| miscounted periods | 0 | 0 | 0 | transistor cycles |
| step (ps) | 196.5 | 196.1 | 197.1 | transistor cycles |
| correction (ps) | -31.5 | -40.8 | -55.1 | transistor cycles |
| correction in the model (ps) | -66.3 | -54.7 | -62.6 | loop model |
| oscillator against its fit (MHz) | -0.047 | -0.108 | -0.113 | transistor cycles |
| VTUNE ripple at 2 f0 (mVpp) | 66.5 | 55.1 | 74.4 | transistor cycles |
| power (mW) | 21.73 | 20.43 | 23.14 | transistor cycles, last 50 ns |
| CPU (s) | 1644 | 1455 | 2721 | whole bench |

A negative correction is against the step. Both corrections are net of the motion that the model shows from the same state without the step.

The ten cycles now start with the PFD's linear-mode flops cleared at every corner. In the CI run at ff they started set, and clearing them moved the correction there from -47.4 to -23.7 ps with the model's at -63.4 ps (see the note on those flops).

## Band preset

The preset band is the one the band search keeps: the nearer of the two bands that bracket the target at VMID. The preset then lands 48 to 73 mV from VMID, inside the window's reach of half a band step. An earlier version preset the highest band below the target, which at tt needed VTUNE 74 mV below the window top.

The two bracketing bands run for 40 ns and are measured after 30 ns, whatever the oscillator bench's own default, because the band choice, the VTUNE of the first settled oscillator run and the settled shift all start from their frequencies.

## Oscillator in the loop

Bands, presets and Kvco all come from runs with VTUNE fed through R3 from CP and the oscillator loaded as in the loop. In the ten transistor cycles the oscillator ran within 0.11 MHz of its fit at the same mean VTUNE, against 2 to 11 MHz for the first loop's fit from 40 ns runs with an ideal VTUNE source. The causes of that gap and their sizes are in the note on the oscillator in the loop. The settling run's oscillator model is this fit.

The ten cycles still take back less of the step than the model does (see the note on the ten transistor cycles). The pump delivers more charge into the filter than its curve with CP held predicts. The whole transistor loop (`make loop-full`) has not been run with the present circuits.

## VTUNE ripple

The oscillator's wells put 55 to 74 mVpp of 2 f0 ripple on VTUNE in the transistor cycles, with the oscillator's 1 pF decoupling as the whole of C3. Every oscillator figure that the settling run and the model use is measured with that ripple present.

## CPU

The bench exceeds its target at every corner. With device bypass in the settling run it took 1644 CPU s at tt and 1455 s at ss, against 1925 s and 2051 s before. The ff figures are from the run before bypass (2721 s). At tt the settling run took 917 s of it, the transistor probe 158 s (mostly its operating point), the ten cycles 343 s and the presets 191 s. The machine ran other simulations at the same time (load average 3 to 6), so the same runs can take less on their own. See the note on the settling run's time points for the profile of every run.

The transistor probe now starts from a `.nodeset` and the ten cycles run on KLU, which took about 320 s off the bench at tt (see the note on the loop bench's CPU time).

## Runs

`benches/pll_bench.py loop --corner tt`, `--corner ss` and `--corner ff`, standalone, on the schematic, with the circuits of the PFD's linear mode. The tt and ss columns come from the runs with device bypass in the settling run. The ff column comes from the run before it, without bypass, because the bench has not been run at ff with bypass.
