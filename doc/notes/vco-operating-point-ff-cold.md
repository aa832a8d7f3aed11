# Oscillator decks: start lost at ff_cold

## What failed

At ff_cold band 8 read 3.5394 GHz at 5 ns and 3.5519 GHz at 160 ns, still rising, while band 7 held within 0.7 MHz from 5 ns on (vco bench deck at 0.945 V, dev runs of 160 ns on the cell before the bank fix, schematic). The design review took the whole drift for the bank's plate bias. Part of it came from the start of the deck instead.

## Cause

Every run of the band decks presets the tank to its common mode with a 10 mV kick and the vco tail to its running level by `.ic`. At ff_cold Newton, gmin stepping and source stepping all failed on the operating point under these `.ic` lines, and ngspice's transient fallback then found an operating point without them. In the band 8 run the tank started at rest (differential amplitude 0 at 1 ns) and the tail at its quiet level of 0.306 V instead of 0.59 V. The tank grew from numerical noise after about 1.5 ns, the tail node jumped, and its step reached the tail gate through the gate-drain capacitance of the 456 um tail device. The gate rose by 17 mV and took over 100 ns to come back through its 31 kohm filter, and the oscillator drifted with it. Band 7 happened to converge and kept its start.

## Fix

`benches/vco_bands.sp` sets `gminsteps=50`, which makes ngspice use fifty steps of the older gmin stepping instead of its dynamic gmin stepping. With it the operating point converges with the `.ic` lines kept at every corner (bands 0, 8, 31 and 63 at tt, ss_hot and ff_cold, tail and 20 mV kick at time 0 as preset). The same cell then read band 8 at ff_cold at 3.55522 GHz at 5 ns, 3.55578 GHz at 30 ns and 3.55561 GHz at 80 ns (dev runs, schematic), so the drift left after the fix is the bank's own, which the note on the bank's settling covers.

A first version also set `itl1=2000 srcsteps=50`, in the loaded deck as well. There it broke the start at ss_hot: the older gmin stepping failed, fifty source steps failed too, and the transient fallback left band 32 at rest, so the model bench stopped with "band 32 from 0.805 V: differential peak 0.00206 V: no oscillation". The loaded deck keeps ngspice's defaults. With them it kept its start at tt, ss_hot and ff_cold in a check of bands 32 and 46 (schematic divider), at ff_cold through source stepping after both gmin steppings failed. The quad deck (`benches/quad.sp`), which starts the tank the same way, was not checked.
