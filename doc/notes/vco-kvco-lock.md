# Oscillator: tuning gain at the lock points

## What failed

The kvco_lock row holds Kvco at the lock point of every band in use to 40 to 75 MHz/V. In the .ci/run of 83a686c it read 75.05 MHz/V at ss_hot (band 4 at 0.783 V for the 102.5 MHz reference), and 74.91 MHz/V in an earlier run. The note on the slope at a lock point shows that this is the curve's real slope and not a reading of the 0.1 V grid.

## Cause

The varactors' gate sits on the tank and swings about 0.55 V either way, so their C-V step is smeared over about the width of the window (see the note on the tuning gain at the window's ends). At ss_hot the gain peaks near 0.7 V, and the lock points lie between 0.78 and 0.96 V, just above that peak. At the window's high end (1.255 V) the gain is only 32 MHz/V, and crossed_bandwidth already misses there (1.895 MHz against at least 2, see the note on the pump at the slow and cold crossing). A change that lowers Kvco by the same factor everywhere would lower that bandwidth too. The loop gain Icp R Kvco at the window's high end must therefore stay where it is, while the gain at the lock points falls.

## Screens

Each screen reads the bands on the vco bench's deck (`mercer.bench.vco.simulate`, schematic) at the characterisation's grid of tuning voltages, and takes Kvco as `Parameters.kvco` does. A lock point is placed where the curve, shifted by the offset that puts the unchanged cell's lock point at the model bench's lock point of 83a686c, crosses the band's target. The bands are the steepest lock points of each corner and band 11 at ss_hot, whose window high end sets crossed_bandwidth. Kvco in MHz/V:

| Point | Cell of 8318733 | Attempt 1 | Attempt 2 |
|---|---|---|---|
| ss_hot, band 4, lock point | 74.97 at 0.783 V | 72.00 at 0.783 V | 71.40 at 0.752 V |
| ss_hot, band 11, lock point | 71.03 at 0.814 V | 68.09 at 0.815 V | 67.89 at 0.776 V |
| ss_hot, band 11, window low, middle, high | 67.0, 69.5, 32.4 | 64.7, 66.7, 31.1 | 64.8, 65.3, 31.8 |
| tt, band 19, lock point | 73.25 at 0.830 V | 70.34 at 0.821 V | 68.64 at 0.852 V |
| ff_cold, band 38, lock point | 65.73 at 1.028 V | 63.13 at 1.018 V | 59.64 at 1.154 V |
| ss_hot, band 4 at mid-rail (GHz) | 3.29313 | 3.29289 | 3.29499 |
| tt, band 19 at mid-rail (GHz) | 3.29278 | 3.29320 | 3.29094 |
| ff_cold, band 38 at mid-rail (GHz) | 3.28204 | 3.28289 | 3.27472 |

The loop figures of each screen were estimated with `model.loop.figures` on the ss_hot parameters of the model bench of 83a686c, with Kvco scaled as the screen found it and R scaled as stated below.

## Attempt 1: fewer varactor fingers

The varactors went from 45 to 43 fingers a side (43/0.5), and xcfixed from 14.72 to 14.75 um a side to put back their mean capacitance, which kept every band at mid-rail within 0.9 MHz. Kvco fell by 4 % at every point, the window's high end included (32.4 to 31.1 MHz/V on band 11 at ss_hot). To hold the bandwidth there, R would have to rise by about 5 %. On the lock point of band 4 at ss_hot that raises the peaking from 2.20 to about 2.34 dB (limit 2.5), because the filter's upper pole moves down with R while the crossover stays. The attempt was not taken to the benches, because attempt 2 lowers the lock points by more and needs about half the rise of R.

## Attempt 2: a larger swing

The vco tail went from 114 to 128 fingers of the diode (2.5 to 2.8 mA in oscillation), with xrtail widened to 6.44 um so that the mirror keeps its ratio (58 ohm), and xcfixed cut to 14.49 um a side for the varactors' larger mean capacitance. The differential amplitude rose by 6 to 7 % at ss_hot and by 5 % at ff_cold. The wider swing smears the C-V step further, so the gain fell by about 6 % in the window's middle, near its peak, but by only 2 % at the window's high end. The vco bench read the ends of the window at 0.52 to 1.06 of the mid-rail gain at ss_hot, where it read 0.46 to 1.03 on commit 41bf7a6 (see the note on the tuning gain at the window's ends). The extra 0.3 mA raises the core's power at tt from 4.06 to 4.55 mW (block powers of the model bench at 83a686c and in attempt 3), just over the 4.5 mW of the architecture's power budget, and it leaves the tail node near 0.47 V at ss_hot. At ff_cold with code 0 at the top of the window the tank reaches 1.90 V (1.88 V before) and the bank's open plates 1.67 V (1.64 V), on the 1.89 V supply (dev runs of the vco bench's deck with every plate saved, schematic).

The zero resistor's fixed part went from 15 to 16 kohm (xrbase 14.96 um), which raises R at rsel 4 by about 3 %.

| Figure, ss_hot | 83a686c (.ci/run) | Attempt 2 |
|---|---|---|
| kvco_lock (MHz/V) | 75.05 | 71.22 (band 4 at 0.745 V) |
| loop_bandwidth, least (MHz) | 2.146 | 2.162 |
| peaking, most (dB) | 2.191 | 2.108 |
| crossed_bandwidth, least (MHz) | 1.895 | 1.873 |
| crossed_peaking, most (dB) | 2.056 | 2.019 |
| jitter estimate (ps) | 0.702 | 0.697 |

The attempt-2 figures come from `signoff sim signoff/mercer_quad.toml model --corner ss_hot` (MERCER_JOBS=4, schematic with the drawn cells' extraction, 405 s wall, 827 s CPU) on the uncommitted cell. The vco bench at ss_hot met all of its rows on the same cell (osc_high 3.3588 GHz, osc_low 2.7051 GHz, band_overlap 2.61 steps, band_settled 0.25 MHz, 155 s wall, 538 s CPU). R at rsel 4 read 40.82 kohm at the corner and 38.71 kohm at -20 C, and Kvco on band 11 at the window's high end 31.4 MHz/V. With the charge gain there at -20 C (0.636) the bandwidth fell to 1.873 MHz, below the 1.895 MHz that the crossing had before, so the 1 kohm added to R was too little.

## Attempt 3: the larger swing with 2 kohm more in R

The oscillator of attempt 2 was kept, and the zero resistor's fixed part went to 17 kohm (xrbase 15.96 um), 2 kohm over the first cut, so R at rsel 4 rises by about 6 %. `model.loop.figures` on the attempt-2 parameters at -20 C gave 1.913 MHz at the window's high end for 1 kohm more, with the peaking at ss_hot's lock points rising by about 0.11 dB.

Every figure below comes from `signoff sim signoff/mercer_quad.toml BENCH --corner C --samples 0 -j 4` with MERCER_JOBS=4 on the cells of this attempt (those of commit a36c9c7), schematic with the drawn cells' extraction. The vco bench does not hold the filter, so its ss_hot run is the one of attempt 2. The rows of the model bench span every lock point of the bands in use and the window's ends and middle.

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| kvco_lock (MHz/V) | 61.89 to 67.65 | 58.82 to 71.22 | 53.14 to 62.04 |
| kvco_lock at 83a686c (.ci/run) | 63.76 to 72.69 | 58.42 to 75.05 | 55.75 to 66.21 |
| loop_bandwidth (MHz) | 3.258 to 5.247 | 2.202 to 5.095 | 3.562 to 4.824 |
| peaking (dB) | 1.573 to 1.898 | 1.559 to 2.235 | 1.715 to 1.875 |
| crossed_bandwidth (MHz) | 3.135 to 5.479 | 1.912 to 4.950 (missed, pending) | 3.849 to 5.553 |
| crossed_peaking (dB) | 1.507 to 1.930 | 1.558 to 2.115 | 1.584 to 1.681 |
| lock_time (us) | 42.64 to 45.00 | 42.01 to 43.93 | 42.51 to 44.66 |
| jitter estimate (ps) | 0.920 | 0.692 | not run at this corner |
| reference_spur (dBc) | -90.82 | -88.95 | -87.16 |
| power (mW) | 27.53 | 24.86 | 32.60 |
| failure_cases | 0 | 0 | 0 |
| osc_low (GHz) | 2.8855 | 2.7051 | 3.0596 |
| osc_high (GHz) | 3.5217 | 3.3588 | 3.6633 |
| band_overlap (steps) | 3.28 | 2.61 | 3.64 |
| band_settled (MHz) | 0.46 | 0.25 | 0.38 |
| end gains over mid-rail (vco bench) | 0.75 to 0.88 | 0.52 to 1.06 | 0.79 to 0.97 |

| Run | Wall | CPU |
|---|---|---|
| model, tt | 529 s | 1071 s |
| model, ss_hot | 380 s | 774 s |
| model, ff_cold | 497 s | 1063 s |
| vco, tt | 224 s | 863 s |
| vco, ss_hot (attempt 2) | 155 s | 538 s |
| vco, ff_cold | 230 s | 873 s |

At ss_hot the window's high end on band 11 reads Kvco 31.4 MHz/V (0.48 of the 65.1 MHz/V at mid-rail), R 41.94 kohm at the corner and 39.76 kohm at -20 C, and a charge gain of 0.634 at -20 C. The steepest lock point is band 4 at 0.745 V, at 71.2 MHz/V with 2.20 dB of peaking. Because the filter changed, the pfdcp bench ran at ss_hot as well (142 s wall, 281 s CPU). It met every row, with a static phase error of 6.51 to 16.76 ps, a span of 23.27 ps (23.29 ps at 83a686c), a pump linearity of 1.109 to 1.147 and a charge gain of 0.674 to 0.918. The quad bench, whose converters see the larger swing through cml_div2, met its rows at all three corners without mismatch samples (quadrature 0.50, 0.50 and 0.48 deg, duty cycle 50.54 to 50.61, 49.85 to 49.92 and 51.24 to 51.36 %, quad_band 0.024, 0.002 and 0.011 steps at tt, ss_hot and ff_cold; 66 to 98 s wall and 86 to 124 s CPU each). The loop bench at ss_hot met every row (969 s wall, 1514 s CPU): model_agreement 11.20 % (10.25 % at 83a686c), tran_drift 0.32 ps a cycle, settle_filter_match 1.82 % and settle_model_agreement 1.15 %. At ff_cold it met every row too (1078 s wall, 1655 s CPU), with model_agreement at 15.22 % against 12.18 % at 83a686c, tran_drift 0.04 ps a cycle, settle_filter_match 7.63 % (8.33 %) and settle_model_agreement 2.33 %. At tt it met every row (1095 s wall, 1711 s CPU), with model_agreement at 9.47 % (9.93 %), tran_drift 0.04 ps a cycle, settle_filter_match 2.71 % and settle_model_agreement 2.52 %. The power row holds at tt alone, where the sum rose from 27.04 to 27.53 mW. The jitter rows hold at ss_hot alone, and the model bench computes the estimate at tt and ss_hot only, so `signoff sim` at ff_cold lists them as not measured.

## Decision

Attempt 3 is kept. kvco_lock meets its row at every corner with 3.8 MHz/V of margin at ss_hot, which also covers the 1.3 to 1.7 % by which a settled bank is steeper than the curves that the model takes. crossed_bandwidth still misses at ss_hot's window high end, at 1.912 MHz, slightly above its 1.895 MHz before.
