# AF misses a DIV edge close behind REF at ss

## What failed

On the extracted PFD at ss, the pump bench's DIV-leading PWIN sweep in the linear mode read PWIN set at 4.94 ns from the settled offset and clear again at 5.48 ns, and the bench stopped with "PWIN clears again beyond 4.98 ns". In that cycle UP lasted 6.8 ns and EARLY read high.

## Cause

DIV then leads REF by 8.08 ns, so it comes only 1.92 ns after the REF edge of the cycle before. AF is cleared through clrba, which the reset of UF pulls low. In a second run with DIV 8.03 ns ahead, clrba rose again 2.21 ns after the REF edge before, while divi rose 2.16 ns after it, so AF missed the edge and divd, which ends UP, came one cycle late. The former schematic was just fast enough at the same offset. In lock DIV leads by about 2.6 ns at ss, so its edge comes more than 6 ns after the last REF edge, and the loop never reaches this case.

## Fix

The bench's DIV-leading sweep now stops at its first cycle with PWIN set instead of its second. At ss that cycle sits at 4.94 ns from the settled offset, and DIV still comes 2.46 ns after the last REF edge. The REF-leading sweep still runs over every distance.

## Runs

The pump bench's logic run, called from a short script outside the project on the extraction at ss, and a second transient of the same lock deck with the PFD's inner nets saved. Both ran on the PFD of commit 44f92d7 without its dummy NAND and with the bench before its change.
