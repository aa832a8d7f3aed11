# Oscillator decks: start lost at ff_cold

## What failed

At ff_cold band 8 read 3.5394 GHz at 5 ns and 3.5519 GHz at 160 ns, still rising, while band 7 held within 0.7 MHz from 5 ns on (vco bench deck at 0.945 V, dev runs of 160 ns on the cell before the bank fix, schematic). The design review took the whole drift for the bank's plate bias. Part of it came from the start of the deck instead.

## Cause

Every run of the band decks presets the tank to its common mode with a 10 mV kick and the vco tail to its running level by `.ic`. At ff_cold Newton, gmin stepping and source stepping all failed on the operating point under these `.ic` lines, and ngspice's transient fallback then found an operating point without them. In the band 8 run the tank started at rest (differential amplitude 0 at 1 ns) and the tail at its quiet level of 0.306 V instead of 0.59 V. The tank grew from numerical noise after about 1.5 ns, the tail node jumped, and its step reached the tail gate through the gate-drain capacitance of the 456 um tail device. The gate rose by 17 mV and took over 100 ns to come back through its 31 kohm filter, and the oscillator drifted with it. Band 7 happened to converge and kept its start.

## Fix

`benches/vco_bands.sp` and `benches/vco_loaded.sp` now set `itl1=2000 gminsteps=50 srcsteps=50`, with which the operating point converges at ff_cold with the `.ic` lines kept (tail 0.600 V and the 20 mV kick at time 0 in a check of band 8). The same cell then read band 8 at 3.55522 GHz at 5 ns, 3.55578 GHz at 30 ns and 3.55561 GHz at 80 ns (dev runs, schematic), so the drift left after the fix is the bank's own, which the note on the bank's settling covers.

The quad deck (`benches/quad.sp`) starts the tank the same way and was not checked for this.
