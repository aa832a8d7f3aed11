# Filter impedance at vctrl

## What failed

The loop was planned with C2 at 0.38 pF, which puts the filter's upper pole near 14 MHz. The varactor wells, the vco's isolation RC, the pump's switches and the vwin gates all hang on vctrl, so the filter that the loop sees is not the lf cell alone.

## Measurement

`benches/vctrl_impedance.sp` holds the bias, the vco and coil in the band chosen for 100 MHz, the pfd held in reset (UP and DN low, as between the pulses of lock), the pump at code 3, the lf with hold low and vwin, all on vctrl. A source at the lock point measures the current that they take in an AC run from 10 kHz to 20 MHz, once for each rsel code. model.loop.filter_from_impedance fits R, C1 and C2 to it. Above about 20 MHz the vco's isolation RC (3 kohm and 0.1 pF before the wells) bends the impedance away from a second-order filter, and the fit misses by 2 % at 20 MHz and 5 % at 45 MHz.

The varactors sit at their operating point with the tank still, because AC runs at the operating point, so their capacitance is the small-signal value at the tank's common mode and not the average over a swing. C2 holds about 0.4 pF of varactor wells, so this is the least certain part of the fit.

Figures at rsel code 3 (`python3 -m mercer.bench.character` with MERCER_CORNER set, schematic):

| Corner | R (kohm) | C1 (pF) | C2 at vctrl (pF) | Zero (MHz) | Upper pole (MHz) |
|---|---|---|---|---|---|
| tt | 29.95 | 10.26 | 0.857 | 0.518 | 6.72 |
| ss_hot | 34.40 | 11.49 | 0.914 | 0.403 | 5.46 |
| ff_cold | 25.64 | 9.09 | 0.848 | 0.683 | 8.00 |

Across the rsel codes C2 reads 0.83 to 0.99 pF, and the upper pole runs from 16.0 MHz (ff_cold, code 0) down to 3.21 MHz (ss_hot, code 7).

## Effect

C2 is more than twice the plan, so the upper pole lies at 5.5 to 8 MHz at code 3, close to the planned crossover of 2.4 MHz and inside the closed-loop bandwidth limit of 6 MHz. The model takes R, C1 and C2 from this fit at every corner, so the bandwidth and peaking rows will show the phase margin that is lost. No cell was changed here.
