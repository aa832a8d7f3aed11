# Band of the quad bench

## What failed

The quad deck typed in the band of each corner (27, 12 and 46) and told the corners apart by their coil scale. A crossing at another temperature then judged the phases in the band of the nominal corner, and a change of the band plan would have gone unseen.

## Fix

The quad bench is a command bench, `python3 -m mercer.bench.quad`. It runs the project's band search (mercer.bench.character.choose_band, which mirrors pll_ctrl) for 3.2 GHz on the loaded oscillator deck at the corner and sample, and writes the band into `benches/quad.sp`, with the tank common mode and tail level that the search's run of that band started from. Each band the search tries is read at one point at mid-rail, after the first band has shown how far the starting tank lifts vctrl. The bench prints the band, the step to the neighbour that the search also ran, and ph0_offset_steps, the distance of twice the ph0 frequency from 3.2 GHz in those steps. The project row quad_band holds that figure under half a step.

A first version started the tank with a 0.2 V kick in both decks. The quad deck then read the oscillator 0.7 to 1.9 MHz above the search's reading of the same band, because the tank was still drifting after its start, and at ff_cold, where the search's own reading was 0.48 step from 3.2 GHz, the row missed at 0.71 step. With the start described in the note on the oscillator's frequency after a kicked start, the two readings agree within 0.6 MHz.

## Results

Schematic, nominal devices, `signoff sim signoff/mercer_quad.toml quad --corner CORNER -j 1 --samples 0` with MERCER_JOBS=2.

| Corner | Band | Step (MHz) | Search at mid-rail (GHz) | Twice ph0 (GHz) | ph0_offset_steps | Wall, CPU (s) | Search CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 29 | 9.73 | 3.19751 | 3.1974 | 0.263 | 96, 95 | 69 |
| ss_hot | 13 | 11.93 | 3.19789 | 3.1976 | 0.200 | 98, 98 | 70 |
| ff_cold | 48 | 6.56 | 3.20221 | 3.2028 | 0.414 | 144, 140 | 108 |

Phase errors stay within 0.26 degree and duty cycles between 49.49 and 50.46 % on nominal devices. Two mismatch samples at tt (`--samples 2`) kept band 29, with ph0_offset_steps of 0.014 and 0.100, phase errors up to 1.58 degrees and duty cycles from 49.38 to 50.03 %.

The search reads 8 or 9 points of the loaded deck, about 70 s of CPU at tt and ss_hot and 108 s at ff_cold, where the deck runs slower. The row depends on the search's own residual, which lies anywhere up to half a step: at ff_cold it is 0.34 step before the 0.6 MHz by which the quad deck differs.
