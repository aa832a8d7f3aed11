# Band of the quad bench

## What failed

The quad deck typed in the band of each corner (27, 12 and 46) and told the corners apart by their coil scale. A crossing at another temperature then judged the phases in the band of the nominal corner, and a change of the band plan would have gone unseen.

## Fix

The quad bench is a command bench, `python3 -m mercer.bench.quad`. It runs the project's band search (mercer.bench.character.choose_band, which mirrors pll_ctrl) for 3.2 GHz at the corner and sample, and writes the band into `benches/quad.sp`, with the tank common mode and tail level of a loaded run near that band's lock point. The search runs as the characterisation runs it for the loop bench (see the note on the characterisation at the corner). The bench prints the band, the step to the neighbour that the search also ran, and ph0_offset_steps, the distance of twice the ph0 frequency from 3.2 GHz in those steps. The project row quad_band held that figure under half a step. The deck now runs at the band's lock point and the row holds it under 0.2 step (see the note on the band choice on a near tie).

A first version started the tank with a 0.2 V kick in both decks. The quad deck then read the oscillator 0.7 to 1.9 MHz above the search's reading of the same band, because the tank was still drifting after its start, and at ff_cold, where the search's own reading was 0.48 step from 3.2 GHz, the row missed at 0.71 step. With the start described in the note on the oscillator's frequency after a kicked start, the two readings agree within 0.6 MHz.

## Results

Schematic, nominal devices, `signoff sim signoff/mercer_quad.toml quad --corner CORNER -j 1 --samples 0` with MERCER_JOBS=2.

| Corner | Band | Step (MHz) | Search at mid-rail (GHz) | Twice ph0 (GHz) | ph0_offset_steps | Wall, CPU (s) | Search CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 29 | 9.73 | 3.19751 | 3.1974 | 0.263 | 96, 95 | 69 |
| ss_hot | 13 | 11.93 | 3.19789 | 3.1976 | 0.200 | 98, 98 | 70 |
| ff_cold | 48 | 6.56 | 3.20221 | 3.2028 | 0.414 | 144, 140 | 108 |

Phase errors stay within 0.26 degree and duty cycles between 49.49 and 50.46 % on nominal devices. Two mismatch samples at tt (`--samples 2`) kept band 29, with ph0_offset_steps of 0.014 and 0.100, phase errors up to 1.58 degrees and duty cycles from 49.38 to 50.03 %.

The search reads 8 or 9 points of the loaded deck, about 70 s of CPU at tt and ss_hot and 108 s at ff_cold, where the deck runs slower. The row depended on the search's own residual, which lies anywhere up to half a step: at ff_cold it was 0.34 step before the 0.6 MHz by which the quad deck differs.

## Search on the vco bench's deck

The search used to read every band it tried on the loaded deck, 8 to 12 s of CPU a point, and took about two thirds of the bench's time. It now runs as the characterisation runs it for the loop bench. One loaded point on band 32 gives the offset of the loaded deck from the vco bench's deck, and the search reads the lighter deck at mid-rail shifted by that offset. One more loaded point, near the lock point of the band it chooses, gives the offset there, and the search is run again with it, mostly on readings it already holds. The quad deck starts from the tank common mode and tail level of that second point.

The second point now runs for 14 ns, as the characterisation's power point does, so that the quad bench and the loop's characterisation read the same offset and choose the same band (see the note on the band choice on a near tie).

The second point is needed at ff_cold, where the offset falls by 2.4 to 3 MHz, a third of a band step, from band 32 to the bands near 3.2 GHz. With the vco cell as it stood before its tail resistor (xrtail), a search shifted by the band-32 offset alone chose band 49 at ff_cold, whose ph0 lay 0.76 step from 3.2 GHz, so quad_band failed (quad bench, ff_cold, schematic).

Schematic, `signoff sim signoff/mercer_quad.toml quad --corner C --samples 0 -j 1` with MERCER_JOBS=1, the bench before the change run from a copy of the tree with the same cells, the two side by side. ph0_offset_steps moves with the step, which the search now reads on the lighter deck.

| Figure | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now |
|---|---|---|---|---|---|---|
| band | 29 | 29 | 13 | 13 | 48 | 48 |
| band_step_mhz | 9.626 | 9.705 | 11.762 | 11.936 | 8.559 | 7.264 |
| ph0_frequency_ghz | 1.5983 | 1.5983 | 1.5996 | 1.5996 | 1.5993 | 1.5993 |
| ph0_offset_steps | 0.351 | 0.348 | 0.063 | 0.060 | 0.168 | 0.201 |
| phase_error_deg, largest | 0.2324 | 0.2325 | 0.2643 | 0.2705 | 0.1718 | 0.1728 |
| duty_pct | 49.875 to 49.902 | 49.875 to 49.902 | 49.501 to 49.551 | 49.502 to 49.550 | 50.422 to 50.456 | 50.423 to 50.456 |
| bands read | 6 | 6 | 6 | 6 | 6 | 10 |
| search CPU (s) | 70.2 | 38.9 | 60.6 | 49.1 | 82.5 | 79.3 |
| deck CPU (s) | 19.1 | 20.4 | 24.4 | 23.4 | 24.8 | 18.1 |
| whole run, CPU (s) | 92 | 62 | 88 | 76 | 110 | 100 |

At ff_cold the step before came from bands 47 and 48, now from bands 48 and 49. The deck runs with KLU, which left every printed figure of the tt deck unchanged to its last digit and took 25.5 s instead of 27.6 s. Four mismatch samples at tt (`--samples 4`) kept band 29 in three and took band 28 in one, with ph0_offset_steps from 0.12 to 0.34, phase errors up to 0.98 degree and duty from 49.65 to 50.17 %, at 31 to 51 s of search CPU a sample.
