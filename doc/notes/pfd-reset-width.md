# Reset pulse too wide

## What failed

The first PFD gave UP and DN pulses of 1.04 ns at zero skew (pfdcp transient, tt), against a planned reset delay near 200 ps.

## Cause

Two 35 fF cap_mim_m3_1 loads on minimum inverters made the delay chain alone 300 ps, and the flop's restoring pmos (1 um) was loaded by a 2 um nor input, adding another 100 ps to the pulse end.

## Fix

The caps were removed, the restoring pmos doubled and the nor's pmos halved. Three minimum inverters now give 205 ps from the AND to the reset, and the pulses are 435 to 465 ps wide at zero skew (pfdcp transient, tt, mid-window). Pump charge errors that scale with the width shrank accordingly.

The delay chain was later removed altogether to bring the width down to about 210 ps at tt, with no dead zone in the pump (lock_win-pfd-overlap.md).
