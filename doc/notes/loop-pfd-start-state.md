# PFD state at the start of a loop run

## What failed

With a maximum time step of 1 ns or 200 ps, the settling run's PFD left the operating point with UP high. The first DIV edge then cleared both flops, REF's first edge 1 ns later set UP, and the loop pumped up for 9 ns a cycle as if REF led. By the first REF edge VTUNE had risen by 150 mV, where a run that began with the PFD cleared held it within 1 mV.

## Cause

The PFD's flops have no reset input, and the operating point leaves them in whichever state its iteration reaches. With REF and DIV both low, either state is a solution.

## Fix

The loop deck sets the two flop outputs (uq, dq inside the PFD) to 0 in its .ic, so every run starts with the PFD cleared, as a loop would after its first pair of edges.

## Run

The settling deck at tt for 25 ns, with and without the initial conditions.
