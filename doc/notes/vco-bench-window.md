# vco bench: slow bands read again for lack of an edge

## What failed

The vco bench read each point over the last four periods between 4.5 and 6.1 ns, and ran a point again to 12 ns when that reading failed. At ss_hot 71 of the 320 points ran again, and every one of them had failed with "4 rising edges, 5 needed", not because its tank was still settling. The same held for all 19 points run again at tt. These are the slow bands (26 to 63 at ss_hot, 45 to 53 at tt), and the second runs took about a third of the bench's CPU time at ss_hot.

## Cause

Four periods of a 2.7 GHz band take 1.48 ns, and the record from 4.5 ns holds 1.6 ns, so whether it shows five rising edges depends on the tank's phase at 4.5 ns. The record only started late, and the tank was settled.

## Fix

Each run is recorded from 4.0 ns, which holds five rising edges of any band down to 2.4 GHz. The reading is still the last four periods before 6.1 ns, and the tail level handed on to the next run is still averaged from 4.5 ns. A point that read before reads the same to the last digit (band 32 at 0.5 and 0.9 V at tt, runs with and without the earlier record), because the start of the record does not move the time steps. A point whose amplitude or frequency is still moving still runs again to 12 ns, as the 23 points at ff_cold do.

The change moves the points that used to run again. They are now read at about 5 ns, like every other point, instead of at 9 to 12 ns. At ss_hot they read up to 0.70 MHz faster, because the slow bands there still fall by about 0.6 MHz between 5 and 11 ns, and f_low_ghz is such a point. At tt they moved by 0.15 MHz at most.

## Results

Schematic, `signoff sim signoff/mercer_quad.toml vco --corner C --samples 0 -j 1` with MERCER_JOBS set to the workers shown, before and after the change on the same cells, on a machine shared with other benches. The tt runs are on the vco cell with its tail resistor (xrtail), the others on the cell before it. The points are compared one by one from the bench's bands.csv.

| Corner, workers | Points run again | f_low_ghz | f_high_ghz | overlap_steps | Largest change of a point | CPU (s) | Wall |
|---|---|---|---|---|---|---|---|
| tt, 2, before | 19 | 2.88745 | 3.53564 | 3.3040 | | 820 | 7 min 3 s |
| tt, 2, after | 0 | 2.88745 | 3.53564 | 3.3040 | +0.15 MHz (band 48, 0.9 V) | 649 | 5 min 26 s |
| ss_hot, 1, before | 71 | 2.70027 | 3.37859 | 2.3790 | | 937 | 15 min 56 s |
| ss_hot, 1, after | 0 | 2.70097 | 3.37859 | 2.3460 | +0.70 MHz (band 63, 0.455 V), 22 points over 0.5 MHz | 745 | 12 min 30 s |
| ff_cold, 1, before | 23 | 3.05343 | 3.67683 | 0.3572 | | 1143 | 19 min 18 s |
| ff_cold, 1, after | 23 | 3.05343 | 3.67683 | 0.3572 | none | 1140 | 19 min 7 s |

At ss_hot band_step_min_mhz falls from 7.308 to 7.173 MHz and the overlap from 2.379 to 2.346 steps, both on a pair of slow bands where one band used to be read late and the other not, and vctrl_offset_max_mv rises from 0.33 to 0.41 mV. The gains, the largest step, the amplitude and the power did not move at any corner.

## Order of the runs

The tail level handed from run to run makes a reading depend on the run before it. At tt, band 32 at 0.9 V read 3.16764 GHz after band 32 at 0.5 V (the order of the bench with two workers), 3.16806 GHz after band 49 at 1.1 V and 3.16557 GHz after band 0 at 0.5 V. The bench's order, and so its figures, change with the number of workers. We compared every run before and after with the same number of workers.

## What remains at ff_cold

At ff_cold the operating point before each run fails Newton, gmin and source stepping and is found by ngspice's transient fallback, which costs about 1.3 s of the 3.1 s of a point. On the cell before its tail resistor, an operating point started from the node voltages of a plain operating point (`.nodeset`) read band 32 at 0.9 V 24 MHz faster and band 8 at 0.945 V 32 MHz faster, and band 8 then lay 9 MHz from band 7. The fallback leaves the circuit away from its DC solution, and this is likely the same settling that the note on the oscillator's frequency after a kicked start describes on the bank's bottom plates. It needs a look at the oscillator cell's start and the decks' .ic lines, not at the bench. The band decks now find that operating point with the `.ic` lines kept (see the note on the lost start at ff_cold).
