# pfdcp bench: net charge noise at ff_cold

## What failed

The first run of the pump linearity figure at ff_cold read a gain ratio of 0.23 on the UP side of the zero and 0.80 on the DN side (pfdcp bench, ff_cold, schematic), which looked like a dead zone. A sweep of the source skew in 2.5 ps steps from -15 to +40 ps gave net charges that were not monotonic (-0.52 fC at 5 ps, +0.48 fC at 7.5 ps, -0.09 fC at 10 ps, +0.32 fC at 12.5 ps).

## Cause

The charge of a cycle is a small difference of two large pulses, and at ff_cold the edges are fast enough that the placement of the time steps at the pump's edges moved it by up to 1 fC, about 4 ps of skew at that corner's gain. The same noise was in the skew search, which could place the zero a few picoseconds off. With a 3 ps maximum step the charges fell on a straight line (-1.08, -0.46, +0.15, +0.76, +1.36, +1.96 fC from 2.5 to 15 ps), but ngspice then stopped with "Timestep too small" at a reference breakpoint at some skews, and the same happened with 5 ps.

## Fix

The pfdcp deck keeps the 10 ps maximum step and sets `reltol=1e-4` and `trtol=1`. The same sweep at ff_cold now reads -0.44, +0.17, +0.79, +1.41 and +2.01 fC from 5 to 15 ps, within 0.05 fC of the 3 ps run, and a transient costs about 16 s against 12 s. The linearity figure compares the charge 10 ps either side of the zero, where this noise is worth about 2 % of the charge.

The bench has since moved to a 100 ps maximum step with `reltol=5e-5`, `trtol=1` and KLU, which holds the charge noise at or below this fix for a third of the time (pfdcp-bench-time.md).
