# Bias bench: trapezoidal integration misreads the output currents

## What failed

The bias transient first used `method=trap`. At ff with high passives, -20 C and 1.89 V (a crossing run outside CI), the current into ib_vco's diode load read 14.97 uA before en toggled and 13.97 uA after, creeping to 15.9 uA by the end of the run, so the bench reported that the output never settled.

## Cause

A probe run printed vp, vn and the load's drain voltage to six digits. All three were the same before and after the toggle (vp 0.650904 V, load 0.7351 V), so the circuit had settled and only the current through the 0 V ammeter in series with the load moved. The ammeter's current includes the load's charge-based gate capacitance current, and trapezoidal integration with a 2 ns step leaves an error in it that decays slowly.

## Fix

The bias transient uses `method=gear`, which damps that error. The currents then read the same before and after the toggle, to within 0.01 uA. The oscillating benches keep trap.
