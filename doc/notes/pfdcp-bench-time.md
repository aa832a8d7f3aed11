# pfdcp bench run time

## What was slow

The pfdcp bench cost about 440 CPU-seconds a corner and about 570 a mismatch sample. Nearly all of it went into transients held at a 10 ps maximum step. Of the 4400 time points of a 37.2 ns transient (ff_cold, mid-window), 3460 were full 10 ps steps through the quiet stretches between pulses, and the truncation control set the other 940 around the edges.

## What changed

- The deck runs at `reltol=5e-5` with `trtol=1` and KLU, and every transient of the bench takes a 100 ps maximum step. The truncation control still places steps of about 2 ps at the pump's edges. At `reltol=1e-4` the coarse step doubled the charge noise, and the tighter tolerance brings it back (table below). KLU moved the charge of a cycle by under 3 aC and ran a transient about a tenth faster (tt, alternating runs).
- The search reads the net charge over the second and third cycles instead of the third and fourth, so its transients stop at 27.2 ns instead of 37.2 ns. Near the zero vctrl holds still, and the two pairs of cycles agree to 7 aC (0.03 ps at ff_cold).
- The linearity keeps the third and fourth cycles. Away from the zero vctrl walks off its point (7 mV by the end of the run at 10 ps of skew, about 60 mV at 100 ps) and the charge of a cycle grows by 7 to 13 % from the second cycle to the fourth. Read over the second and third cycles, the near gain came out 5 % lower at tt.
- The first step of the search takes a gain of 200 uA instead of the nominal 300 uA, because the gain near the zero at mid-window is 175 to 247 uA over the corners. A step that has not yet bracketed the zero is never shorter than the 0.1 ps resolution. The search still stops when the bracket or the last charge is worth 0.1 ps at 300 uA.
- The reset width run takes the 100 ps maximum step instead of 5 ps. The width moved by under 0.05 ps.
- Under a mismatch sample the bench leaves out the reset width and the linearity. The only row with samples, static_phase_error_mismatch, reads phase_error_ps alone, pump_linearity is judged at the corners, and the reset width has no row.

## Charge noise

The sweep is at ff_cold, mid-window (0.945 V), with the source skew from 4.78 to 8.78 ps in 0.5 ps steps, read over the third and fourth cycles. Each transient ran in a scratch copy of the bench deck through `mercer.bench.pfdcp.Session` (schematic).

| Maximum step, reltol | Residual from a line (aC rms) | Against a 2.5 ps step, mean and spread (aC) | CPU a transient (s) |
|---|---|---|---|
| 10 ps, 1e-4 (before) | 2.2 | -2.6, 3.2 | 22.5 |
| 20 ps, 1e-4 | 4.5 | -3.2, 5.7 | 15.2 |
| 100 ps, 1e-4 | 4.7 | -4.6, 5.6 | 10.0 |
| 100 ps, 5e-5 (now) | 1.9 | +7.6, 3.1 | 10.6 |
| 2.5 ps, 1e-4 | 2.5 | | 48.8 |

The 2.5 ps run is no smoother than the 10 ps run, so the floor is set at the edges and not by the maximum step. Read over the second and third cycles, as the search reads it, the residual is 1.2 aC rms.

The sweep of the note on net charge noise at ff_cold (mid-window, 5 to 15 ps) reads as below. Over the same cycles the charges agree with the 10 ps run to 0.01 fC.

| Source skew (ps) | 5 | 7.5 | 10 | 12.5 | 15 |
|---|---|---|---|---|---|
| before, third and fourth cycles (fC) | -0.441 | +0.174 | +0.790 | +1.414 | +2.005 |
| now, third and fourth cycles, as the linearity reads it (fC) | -0.435 | +0.182 | +0.800 | +1.410 | +2.010 |
| now, second and third cycles, as the search reads it (fC) | -0.409 | +0.180 | +0.771 | +1.354 | +1.931 |

## Results and run time

Each column pair is `signoff sim signoff/mercer_quad.toml pfdcp --corner C --samples 0 -j 1` with MERCER_JOBS=2 (schematic with wire estimates), the bench before the change run from a copy of the tree with the same cells, and the two runs back to back on a machine shared with other benches.

| Figure | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now |
|---|---|---|---|---|---|---|
| signed error at vdd/2 - 0.4 V (ps) | +2.54 | +2.48 | +8.14 | +8.07 | -1.35 | -1.43 |
| at vdd/2 - 0.2 V (ps) | +1.07 | +0.97 | +1.50 | +1.44 | -2.12 | -2.15 |
| at vdd/2 (ps) | +11.18 | +11.09 | +15.45 | +15.40 | +6.84 | +6.75 |
| at vdd/2 + 0.2 V (ps) | +11.54 | +11.44 | +17.19 | +17.08 | +14.77 | +14.71 |
| at vdd/2 + 0.4 V (ps) | -0.27 | -0.25 | +13.36 | +13.36 | +2.27 | +2.16 |
| phase_error_span_ps | 11.81 | 11.69 | 15.69 | 15.64 | 16.89 | 16.86 |
| reset_width_ps | 210.59 | 210.55 | 271.53 | 271.54 | 164.29 | 164.26 |
| charge_gain_ua, below and above | 217.3, 215.1 | 218.1, 214.1 | 186.2, 174.8 | 184.1, 174.6 | 247.5, 245.0 | 247.2, 242.8 |
| charge_gain_far_ua, below and above | 173.4, 202.4 | 173.4, 202.5 | 153.0, 162.9 | 152.8, 162.8 | 196.5, 218.8 | 196.7, 218.8 |
| charge_gain_ratio | 1.253, 1.063 | 1.258, 1.057 | 1.217, 1.074 | 1.205, 1.072 | 1.260, 1.120 | 1.257, 1.110 |
| search transients | 16 | 15 | 19 | 17 | 16 | 16 |
| wall (s) | 313 | 112 | 291 | 126 | 303 | 148 |
| CPU (s) | 447 | 167 | 438 | 175 | 450 | 209 |

up_ua and dn_ua did not move, and pfd_cp_power_mw moved by under 0.0001 mW.

A mismatch sample, run as `python3 -m mercer.bench.pfdcp` with the header and netlist of sample 1 and one worker, took 568 CPU-seconds before and 172 now. Its signed errors were -46.99, -34.41, -17.37, -17.31 and -39.62 ps before and -47.02, -34.47, -17.45, -17.40 and -39.62 ps now. The 10-sample run (`signoff sim signoff/mercer_quad.toml pfdcp --corner tt --samples 10 -j 2`, MERCER_JOBS=1) took 14 min 19 s and 1539 CPU-seconds with its nominal run, 130 to 162 s of wall time a sample on one worker, and its worst value is 47.02 ps at sample 1 against the specification's 50 ps.

## A one-cycle search, tried and left out

We tried a search that reads the second cycle alone, sampled a quarter period after the pulses (4.5 and 14.5 ns), so that its transients stop at 14.7 ns instead of 27.2 ns. A transient then took 5.1 s instead of 8.6 s, and the 10-sample run (`signoff sim signoff/mercer_quad.toml pfdcp --corner tt --samples 10 -j 1`, MERCER_JOBS=1, schematic) took 976 CPU-seconds instead of 1408. At the corners the signed errors stayed within 0.19 ps of the table above, and the worst sample moved from 47.02 to 47.04 ps. The other samples moved by up to 1.07 ps (0.42 ps rms over the 50 values), so the search still reads the second and third cycles.

Under mismatch the zero-charge skew is still moving from one cycle to the next. At sample 3, 0.7 V, the source skew of zero charge read from each window of one run is:

| Window | Zero (ps) |
|---|---|
| second cycle, from a quarter period after the pulses | -5.67 |
| second cycle, from half a period | -6.02 |
| second and third cycles, as the search reads them | -6.67 |
| third cycle | -7.27 |
| fourth cycle | -7.50 |

The one-cycle reading is further from the settled zero than the bench's, so it is less accurate as well as different. At tt on nominal devices the same cycles read 11.03, 11.05, 11.08 and 11.12 ps. A faster search would need the zero to settle sooner after the deck's start, which sets the value of every sample.

## Pump and filter codes

The bench runs the pump and the filter at the loop's reset codes, which it takes from the register table (`mercer.logic.loop_codes`), and it writes them into the deck's code sources. The reset codes are icp 4 and rsel 4. Schematic, `signoff sim signoff/mercer_quad.toml pfdcp --corner C --samples 0 -j 1` with MERCER_JOBS=1; the code 3 columns are the runs of the table above, tt run again on the same cells.

| Figure | tt, code 3 | tt, code 4 | ss_hot, code 3 | ss_hot, code 4 | ff_cold, code 3 | ff_cold, code 4 |
|---|---|---|---|---|---|---|
| signed error at vdd/2 - 0.4 V (ps) | +2.48 | +0.00 | +8.07 | +6.41 | -1.43 | -3.40 |
| at vdd/2 - 0.2 V (ps) | +0.97 | -0.92 | +1.44 | +0.77 | -2.15 | -3.80 |
| at vdd/2 (ps) | +11.09 | +9.79 | +15.40 | +14.48 | +6.75 | +6.09 |
| at vdd/2 + 0.2 V (ps) | +11.44 | +11.20 | +17.08 | +17.83 | +14.71 | +14.41 |
| at vdd/2 + 0.4 V (ps) | -0.25 | +3.68 | +13.36 | +21.22 | +2.16 | +5.44 |
| phase_error_span_ps | 11.69 | 12.13 | 15.64 | 20.45 | 16.86 | 18.21 |
| up_ua, dn_ua | 308.1, 308.4 | 385.1, 385.3 | 262.2, 262.7 | 327.7, 328.5 | 368.7, 368.9 | 460.8, 460.7 |
| charge_gain_ratio | 1.258, 1.057 | 1.285, 1.041 | 1.205, 1.072 | 1.212, 1.073 | 1.257, 1.110 | 1.285, 1.067 |
| reset_width_ps | 210.55 | 210.47 | 271.54 | 271.44 | 164.26 | 164.17 |
| pfd_cp_power_mw | 1.115 | 1.254 | | 1.056 | | 1.539 |

Every row holds at code 4. The span at ss_hot grows to 20.45 ps against the specification's 25 ps, at the top of the window. Over the 10 mismatch samples (`signoff sim signoff/mercer_quad.toml pfdcp --corner tt --samples 10 -j 2`, MERCER_JOBS=1, 1271 CPU-seconds and 11 min 46 s with its nominal run) the worst value at code 4 is 46.04 ps, at sample 8 and vdd/2 + 0.4 V, against 47.02 ps at sample 1 at code 3. The values of a sample move by up to 33 ps between the codes, because code 4 switches a different set of the pump's current segments, each with its own mismatch.
