# REFCK late on the extracted PFD

## What failed

The pump bench samples EARLY on the falling REFCK edge and ends each run 5.6 ns after the middle of REF's rising edge, so REFCK must fall within 0.6 ns of the middle of REF's falling edge. On the first extracted layout (one row) REFCK fell 0.73 ns after REF at tt and 0.84 ns at ss, against 0.29 ns in the schematic. The three-row layout brought this to 0.475 ns at tt, 0.614 ns at ss and 0.376 ns at ff, still late at ss.

## Cause

REFCK's fall passes three small inverters after the input buffer (XRIN2, XRCK1, XRCK2), and on the extraction refi carries about 26 fF of wiring, rckb 14 fF and REFCK 3 fF besides the 20 fF logic load. XRCK1 was a minimum inverter chosen for a light load on refi.

## Fix

XRIN2 is 1.26/2.52 um, XRCK1 0.84/1.68 um and XRCK2 2.52/5.04 um. Their DIV twins (XDIN2, XDCK1) follow, so refi and divi stay balanced. The reset loop is not affected, because these inverters sit before the flops' clocks.

| Corner | REFCK after REF, extracted |
|---|---|
| tt | 0.336 ns |
| ss | 0.424 ns |
| ff | 0.271 ns |

## Runs

`signoff run signoff/pfd.toml` at commit 59da0d7 (before) and at commit 1d696f7 (after), refck_ns of the pfd bench. The first-layout figures come from the same bench at commit 0aac5d0.
