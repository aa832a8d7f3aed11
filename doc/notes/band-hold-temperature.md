# Band hold across temperature

`make band-hold` (`mercer.bench.band_hold`) takes the band that the loop's characterisation chooses at each corner and keeps it while the temperature and supply move across the grid of -20, 40 and 100 C and 1.71, 1.8 and 1.89 V, at the corner's process, passives and coil. At each point the loaded deck runs that band, and a secant on its settled vctrl finds where it runs 3.2 GHz within 1 MHz. The point holds lock when that vctrl lies inside vdd/2 +- 0.4 V. The runs go outside signoff, through mercer/sim.py with the corner moved by MERCER_AT, and the drawn cells come from their merged extraction (MERCER_NETLIST). The record is runs/band-hold.txt.

## What failed

No band chosen at one end of the temperature range holds lock at the other. The lock vctrl of each corner's band, with its distance inside the window in brackets (negative outside), from `make band-hold` on commit eecf7a8 (one core, 526 s of wall time and 527 CPU-seconds, runs/band-hold.txt):

| Corner, band | Temperature | 1.71 V | 1.8 V | 1.89 V |
|---|---|---|---|---|
| tt, 28 (chosen at 27 C) | -20 C | 0.421 V (-34 mV) | 0.492 V (-8 mV) | 0.572 V (+27 mV) |
| | 40 C | 0.914 V (+341 mV) | 1.000 V (+300 mV) | 1.086 V (+259 mV) |
| | 100 C | not reached | not reached | not reached |
| ss_hot, 12 (chosen at 100 C) | -20 C | not reached | not reached | not reached |
| | 40 C | 0.344 V (-111 mV) | 0.405 V (-95 mV) | 0.467 V (-78 mV) |
| | 100 C | 0.780 V (+325 mV) | 0.852 V (+352 mV) | 0.924 V (+379 mV) |
| ff_cold, 47 (chosen at -20 C) | -20 C | 0.718 V (+263 mV) | 0.821 V (+321 mV) | 0.920 V (+375 mV) |
| | 40 C | 1.499 V (-244 mV) | 1.662 V (-362 mV) | 1.754 V (-409 mV) |
| | 100 C | not reached | not reached | not reached |

"Not reached" means the band stays below 3.2 GHz up to 50 mV under vdd (tt and ff_cold at 100 C, 3.192 GHz at best at tt) or above it down to 50 mV (ss_hot at -20 C, 3.220 GHz at best). The band of tt holds at -20 C only at 1.89 V, and no corner's band holds at the middle of the range and the far end together.

## Cause

A band falls by about 0.5 MHz per degree (at tt its lock point moves from 0.49 V at -20 C to 1.00 V at 40 C at about 60 MHz/V), so 120 degrees move it by about 60 MHz, six band steps. The window spans 0.8 V, about 48 MHz at that gain. A band locked at mid-rail therefore holds over at most about 95 degrees, and less where the search's residual leaves its lock point off mid-rail.

## Status

This is the case that the logic already treats as loss of lock (vctrl outside the window): with auto_relock set the sequencer searches again, and without it the status shows lol and the bring-up code restarts the search. No row of the specification asks one band to cover the whole temperature range. The full grid on the merged design is a recorded run still to be made (band_hold_bench in signoff/pending).
