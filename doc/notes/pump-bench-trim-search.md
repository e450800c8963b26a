# Pump bench trim search

## What failed

Three things went wrong while the pump bench's trim search was built.

The oscillator, placed at rest on VTUNE as the filter's load, started by itself within the first reference cycles of a lock run. The run then took 8 minutes at tt, because the time step fell to resolve 2.4 GHz.

Each code between the first and the last was first judged from one cycle at zero offset, taken 4 ns after the code changed. At ss that cycle read up to 3.5 ps away from a pair of cycles at the same code later in the run, so a decision near the null could go the wrong way.

A run that reaches its stop condition in ngspice's pipe mode reports itself interrupted, once with "Too many iterations without convergence". Taken as an error, that ended every search at its first stop.

## Cause

The oscillator's rest state is the unstable balance of its cross-coupled pairs, which numerical noise leaves. The up current moves for tens of nanoseconds after a trim code changes, because the switched units disturb the slow reference loop on vg_up; the first cycle after a change read 0.35 fC away from the later ones at ss. The stop message comes from the pause itself, and the run resumes from it with charges within 0.2 fC of an uninterrupted run.

## Fix

The oscillator in the lock runs gets no tail bias, so its tank stays at rest while its varactor wells still load VTUNE, and it sits only in the ripple run, where VTUNE matters; in the trim and curve runs it changed the charge into CP by less than could be measured and cost 40 % more time a step. Each charge window then ended 2.3 ns after REF, so a new code had 7.7 ns to settle before its first pulse, and the first and final codes were judged from a pair of cycles. The linear mode has since changed the search (see the note on the pump bench curve in the linear mode). The remaining error of a single-cycle decision is about 1 ps at ss. A response that reports its stop condition is not taken as an error, and a run that stops short of the time asked for fails the bench when its cycles are read.

## Runs

The pump bench at tt, ss and ff standalone, a run that changes the code from 16 to 24 inside eight cycles at zero offset at ss, and an RC deck stopped and resumed against the same deck run through (schematic).
