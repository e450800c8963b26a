# Oscillator oxide stress at large swing

## What failed

At the top band the tank swing drives internal nodes well above VDD. The plates of an open bank bit are held at VDD and carry the full tank swing through the bank capacitor, so they peak at 2.52 V at ff and 2.43 V at tt (band 15, VTUNE 1.25 V). The switch gate is at 0 V, so its gate-drain voltage reaches the same value. The gate of the top varactor segment sits on a 1.65 V tap and peaks at 2.44 V at ff against its grounded source and drain. Both exceed the 1.8 V rating of the devices. The models raise no error, so only a probe shows it.

Note that the pull-up pfet of an open plate is forward biased by about 0.6 V at the peak. This clamps the plate slightly and shifts its mean below VDD.

## Cause

A differential swing of 1.6 V peak at ff gives 0.8 V on each side. Any node biased near VDD and AC-coupled to the tank rides that swing above the supply.

## Status

Open, left for the next cut. The candidates are to bias open plates near the tank common mode instead of VDD, to lower the top varactor tap, or to trim the tail current at ff to reduce the swing. Each of them moves the band edges or Kvco, so the bank and ladder must be checked again afterwards.

## Runs

benches/blocks/vco.sp at tt and ff, band 15, VTUNE 1.25 V, schematic, with the plate and gate nodes probed in a copy of the deck.
