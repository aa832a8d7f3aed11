# Net charge lost in the time step

## What failed

The pfdcp bench's skew search stopped on the step bound at mid-window, with charges that jumped by 1 to 3 fC between skews 0.5 ps apart (tt, schematic). With a 50 ps maximum step the charge per cycle was not monotonic in the skew.

## Cause

The net charge of a cycle is a difference of about 1 % between two 90 fC pulses. Truncation and Newton errors at the pump's edges, with the step only bounded at 50 or 20 ps, move it by several femtocoulombs. Tighter `reltol` alone did not help.

## Fix

The bench runs each transient with a 10 ps maximum step. The charge then moves by 0.3 to 0.4 fC per ps of skew with no visible noise at 0.5 ps spacing, and the search ends in four to six transients. The cost is about 15 s a transient, which sets the bench's wall time.

The 10 ps step was later replaced by a 100 ps step with tighter tolerances (pfdcp-charge-noise-ff_cold.md and pfdcp-bench-time.md).
