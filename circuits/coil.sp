* Tank coil pi model
.subckt coil TP TN VSS

* coil model, simulated outside the drawn blocks
LCOIL TP mid 2n $ differential, chosen with the bank for 1.2 to 1.6 V peak swing at 4 mA
RCOIL mid TN 3.016 $ Q of 10 at 2.4 GHz
CWINDP TP VSS 30f $ winding to substrate
CWINDN TN VSS 30f $ winding to substrate

.ends coil
