# quad bench

benches/quad.sp holds the transistor oscillator and coil in the band that the loop's characterisation chooses for 3.2 GHz at the corner and sample, with vctrl held at that band's lock point through 4 kohm, the bias cell, cml_div2, the six converters on the shared ib_buf net, the four spines, and a tspc_div2 with a retime_ff on the divider clock. The dummy converter on Q drives a copy of that load, held in reset as in the top level, so I and Q are loaded alike. The command bench `python3 -m mercer.bench.quad` runs the search and writes the band into the deck (see the note on the quad bench's band). Each converter and the divider have their own supply source.

A differential kick of 0.4 V starts the tank, which reaches full swing within 1.5 ns. The run lasts 16 ns with method=trap and a 3.1 ps maximum step, and takes 20 to 35 s. The window starts at 8 ns, eight time constants of the divider's clock coupling and of the converters' trip-point loops after the kick, and covers ten periods of ph0.

## Figures

| Figure | Definition |
|---|---|
| phase_error_deg | Printed four times. For ph90, ph180 and ph270, the magnitude of the mean delay of its rising edge after each ph0 rising edge, in degrees of the mean ph0 period, less 90, 180 or 270. For ph0, the magnitude of the mean of the three signed offsets, which is how far ph0 sits from the grid the other three imply. |
| phase_offset_deg | Printed four times, the signed offsets behind phase_error_deg: ph90, ph180 and ph270 against ph0, and ph0 against the grid of the other three (late is positive). The quad-mismatch sweep takes each phase's sigma from them. |
| duty_pct | Printed four times, for ph0, ph90, ph180 and ph270: mean high time over the mean period, at vdd/2. |
| conv_power_mw | Printed four times, the spine converters. |
| div_conv_power_mw | Printed twice, the divider clock converter and the dummy converter. |
| cml_div2_power_mw | The divider. |
| ph0_frequency_ghz | Frequency of ph0, for reference. |

Every edge is taken at the spine end (the far node of the three-section ladder). If any edge in the window is missing, the bench prints neither phase_error_deg nor duty_pct, so the rows fail rather than read stale values. tests/test_quad.py runs the same control block on ideal pulses of known phase and duty.

## Results

Schematic, quad bench, nominal devices, run by `signoff sim` at each corner with the band at code 32 for every corner, before the bench took the band of each corner:

| Corner | ph0 (GHz) | phase_error_deg | duty_pct | cml_div2_power_mw | conv_power_mw | div_conv_power_mw |
|---|---|---|---|---|---|---|
| tt | 1.578 | 0.07 to 0.24 | 49.86 to 49.89 | 3.49 | 3.25 to 3.39 | 2.03 to 2.07 |
| ss_hot | 1.493 | 0.11 to 0.33 | 49.46 to 49.49 | 3.34 | 2.85 to 2.95 | 1.79 to 1.83 |
| ff_cold | 1.658 | 0.03 to 0.17 | 50.45 to 50.48 | 3.75 | 4.01 to 4.06 | 2.57 |

Mismatch at tt, `signoff sim ... quad --corner tt --samples 3`: phase errors 0.08 to 1.76 degrees, duty 49.55 to 50.16 %. The same bench with seeds 1 to 20, run one at a time outside signoff, gives a worst phase error of 1.96 degrees, an rms of 0.76 degrees for ph90, ph180 and ph270, and duty from 49.55 to 50.17 %. Seeds 1 to 3 there match the signoff samples.

Outside CI we also ran the bench with the same window at the other ends of the band and at the crossings of the ranges (nominal devices, schematic):

| Case | ph0 (GHz) | Worst phase error (deg) | duty_pct |
|---|---|---|---|
| ss_hot, code 63 | 1.359 | 0.34 | 49.53 to 49.57 |
| ff_cold, code 0 | 1.815 | 0.17 | 50.44 to 50.48 |
| tt, code 63 | 1.450 | 0.25 | 49.93 to 49.97 |
| tt, code 0 | 1.750 | 0.24 | 49.74 to 49.76 |
| ss, 1.71 V, -20 C, high passives | 1.515 | 0.18 | 49.14 to 49.17 |
| ff, 1.71 V, 100 C, low passives | 1.631 | 0.26 | 48.65 to 48.67 |

The duty error of 1.35 % at fast and hot with low supply is over the 1 % planned for nominal devices, though inside the row.

## Divider clock delay

From the rising zero crossing of ta minus tb to the rising edge of the divider clock converter output at vdd/2, with the tspc_div2 and retime_ff load (quad bench, mid band, schematic):

| Corner | Tank period (ps) | Tank to I crossing (ps) | I crossing to clk (ps) | Tank to clk (ps) |
|---|---|---|---|---|
| tt | 316.9 | 36.3 | 149.7 | 186.1 |
| ss_hot | 334.8 | 42.6 | 188.3 | 230.8 |
| ff_cold | 301.6 | 30.3 | 110.0 | 140.3 |

The I crossing follows the rising tank crossing, and Q follows the falling one. From the I crossing to the ph0 spine end takes 196.8 ps at tt (242.8 ps at ss_hot, 150.1 ps at ff_cold).

## Open points

- The spine converters take 3.25 to 3.39 mW and the divider converters 2.03 to 2.07 mW at tt, over the 3 mW and 1 mW planned. The six converters together take 17.4 mW at tt against 14 mW.
- The 20-sample mismatch figures above were taken outside signoff on earlier cells. On the drawn cells, with ph0 at the lock point, `signoff sim signoff/mercer_quad.toml quad --corner tt --samples 20 -j 1` (MERCER_JOBS=1, commit 31e889c, 1581 s of wall time on one core) meets quadrature at 2.33 degrees (sample 1, ph90) and duty cycle from 50.06 to 50.83 %. The sigma of the signed offsets over those 20 samples (`python3 -m mercer.sweeps quad-mismatch` on the run) is 0.77, 1.00, 0.93 and 0.90 degree for ph0, ph90, ph180 and ph270, with ph90 at the 1.0 degree budgeted, and 0.16 to 0.18 % for the duty cycles. Samples chose bands 27 to 29.

With the band of each corner, `signoff sim signoff/mercer_quad.toml quad --corner ss_hot` gives ph0 at 1.598 GHz, phase errors from 0.10 to 0.31 degrees and duty from 49.41 to 49.45 % on nominal devices, and over 20 mismatch samples at that corner a worst phase error of 1.91 degrees and duty from 48.85 to 49.78 %.
