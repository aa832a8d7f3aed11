# Band curves loaded as in the top level

## What failed

The model's band curves came from the vco bench, which fed vctrl from an ideal source through 4 kohm and loaded each divider output with 20 fF. In the top level vctrl sits on the filter, and the divider drives six converters with their spines, the feedback divider and the dummy load.

## Fix

The characterisation takes its curves from `benches/vco_loaded.sp`. It holds the bias, vco, coil, lf (hold low, rsel code 3), cml_div2, the six converters, the four spine models, tspc_div2 and retime_ff on the clock converter and the dummy load on the Q converter, wired as in `cells/pll.sp` (tests/test_character.py checks the wiring against it). The counter is left out, because it loads only the 800 MHz node, and the pump's input is a diode on ib_cp. Each block has its own supply source, so the same deck gives the block powers.

Nothing drives vctrl. Each point presets vctrl and C1 with .ic, which is the charge the pump leaves on the filter in lock, so no ideal source stands between the filter and the oscillator. The growing tank then pushes charge through the varactors and lifts vctrl by 40 to 70 mV, which the filter holds for tens of nanoseconds, so each point is recorded at its mean vctrl over the measured periods, not at its preset. A band that the search visits is read at two points about 50 mV either side of mid-rail, and its mid-rail frequency is taken on the line through them. A chosen band gets a curve from presets of 0 V to vdd in 0.1 V steps, which lands between 0.06 and 1.82 V at tt.

Both decks start the tank and read it the same way (see the note on the oscillator's frequency after a kicked start): 10 mV kick from the operating common mode, tail at its running level, last 4 periods between 4.5 and 6.1 ns, with the 3.1 ps maximum step.

## Loaded deck against the vco bench

The vco bench keeps its own deck for the rows osc_low, osc_high and band_overlap, because the loaded deck costs three to four times as much a point. Its feed is now 100 ohm, so vctrl stays within 0.3 mV of the source. At equal vctrl the loaded deck runs between 0.1 MHz below and 0.8 MHz above the vco bench (tt, schematic, bands 21, 29 and 37 at the five window points of the vco bench, each compared with the loaded curve at the vctrl the vco bench read; the larger differences sit at 0.5 and 0.7 V, where the loaded curve is interpolated over 0.1 V on a bending curve).

## vco bench run time

The vco bench used to run each of its 320 points for 10 ns, about 19 CPU-minutes a corner. Each point now runs 6.1 ns and is read over the last 4 periods from 4.5 ns, and the deck uses the KLU solver, which changed no frequency by more than 0.01 MHz in a check of 9 points. A point whose tank has not settled runs again to 12 ns.

| Run (`signoff sim signoff/mercer_quad.toml vco --corner C -j 1 --samples 0`, MERCER_JOBS=2, schematic) | Wall | CPU | f_low_ghz | f_high_ghz | overlap_steps | Points run again |
|---|---|---|---|---|---|---|
| tt | 6 min 28 s | 766 s | 2.8876 | 3.5383 | 3.32 | 19 |
| ss_hot | 8 min 29 s | 1007 s | 2.7003 | 3.3786 | 2.37 | 71 |
| ff_cold | 10 min 40 s | 1206 s | 3.0534 | 3.6774 | 0.35 | 28 |

All three shared the machine with other benches, which raises the CPU time of each ngspice process by up to a half against a quiet machine. At ss_hot and ff_cold a fifth and a tenth of the points had not settled by 4.5 ns and ran again, which takes up to a third of the bench's time there. The note on slow bands read again for lack of an edge shows that at ss_hot and tt these points had settled and only their record was short, and how the bench now records them. The overlap at ff_cold falls on the pair of bands 7 and 8, whose reading is explained in the note on the oscillator's frequency after a kicked start.
