# XSPICE node names differ from ports only in case

## What failed

An early behavioural PFD used digital nodes named ref and div inside a subcircuit whose ports were REF and DIV. The reference input rose to 2.8 V and the loop never saw a second REF edge.

## Cause

SPICE node names are not case-sensitive, so the digital nodes and the analog ports were one node, driven by a bridge and the source at once.

## Fix

Digital nodes take a suffix (ref_edge, div_d, p0_d) in every model and deck.

## Run

The first behavioural loop deck at tt.
