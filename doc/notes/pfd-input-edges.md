# PFD input buffers and unequal edge rates

## What failed

With a plain inverter pair on each input (first stage 0.84/1.68 um), UP was 18 ps shorter than DN at zero phase offset. The offset came from the first inverter alone: REF reached refb 62 ps after the pin and DIV reached divb 47 ps after its pin.

## Cause

REF arrives with 200 ps edges through 50 Ohm and DIV with 100 ps edges through 200 Ohm. A lightly sized first inverter switches slowly compared with its input ramp, so its delay grows with the input rise time and the slower REF edge loses about 15 ps.

## Fix

The first stage on each input is now a strong inverter with a low switching threshold (nfet 4.2 um, pfet 2.1 um) that drives only the second stage. The REFCK driver hangs off the second stage, and a dummy of its first inverter loads the divider path the same way. The slow edge crosses the low threshold earlier, which cancels most of the extra delay.

| Input stage | Corner | UP minus DN at dt = 0 |
|---|---|---|
| 0.84/1.68 um | tt | -18.2 ps |
| 4.2/2.1 um | tt | -0.7 ps |
| 4.2/2.1 um | ss | -5.0 ps |
| 4.2/2.1 um | ff | +4.8 ps |

The residual moves with the corner because the cancellation depends on the ratio of gate speed to edge rate. The arbiter sees the same input paths, and its decision point stays within 2.6 ps of the point where UP minus DN crosses zero at every corner.

## Runs

The block testbench (pfd.sp) at tt and dt = 0 before the change, the PFD sweep script (since replaced by the pump bench) at tt, ss and ff after it, and a two-inverter testbench of the input stage alone at tt, ss and ff over first-stage widths of 0.84 to 5.04 um. All figures come from the schematic.
