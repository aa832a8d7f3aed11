# Band hold across temperature

`make band-hold` (`mercer.bench.band_hold`) takes the band that the loop's characterisation chooses at each corner and keeps it while the temperature and supply move across the grid of -20, 40 and 100 C and 1.71, 1.8 and 1.89 V, at the corner's process, passives and coil. At each point the loaded deck runs that band, and a secant on its settled vctrl finds where it runs 3.2 GHz within 1 MHz. The point holds lock when that vctrl lies inside vdd/2 +- 0.4 V. The runs go outside signoff, through mercer/sim.py with the corner moved by MERCER_AT, and the drawn cells come from their merged extraction (MERCER_NETLIST). The record is runs/band-hold.txt.

## What failed

No band chosen at one end of the temperature range holds lock at the other. In the first run at 1.8 V only (`make band-hold HOLD_SUPPLIES=1.8`, commit 19f199e, one core, 249 s of wall time):

| Corner | Band | Lock vctrl at -20 C (V) | at 40 C (V) | at 100 C (V) |
|---|---|---|---|---|
| tt, chosen at 27 C | 28 | 0.492, 8 mV below the window | 1.000 | 1.901, 3.2 GHz not reached below vdd |
| ss_hot, chosen at 100 C | 12 | 3.2 GHz not reached above 0 V | 0.404 | 0.852 |
| ff_cold, chosen at -20 C | 47 | 0.821 | 1.617 | 2.279, 3.2 GHz not reached below vdd |

## Cause

A band falls by about 0.5 MHz per degree (at tt its lock point moves from 0.49 V at -20 C to 1.00 V at 40 C at about 60 MHz/V), so 120 degrees move it by about 60 MHz, six band steps. The window spans 0.8 V, about 48 MHz at that gain. A band locked at mid-rail therefore holds over at most about 95 degrees, and less where the search's residual leaves its lock point off mid-rail.

## Status

This is the case that the logic already treats as loss of lock (vctrl outside the window): with auto_relock set the sequencer searches again, and without it the status shows lol and the bring-up code restarts the search. No row of the specification asks one band to cover the whole temperature range. The full grid on the merged design is a recorded run still to be made (band_hold_bench in signoff/pending).
