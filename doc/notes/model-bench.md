# Model bench

`python3 -m mercer.bench.model` characterises the blocks at its corner (scope "model" of the characterisation), then judges the loop model built from those parameters. It shares no result with another bench and keeps no cache.

| Figure | How |
|---|---|
| lock_time_us | pll_ctrl in Icarus through cocotb around model.edges.Loop, reset release to lock, at 97.5, 100 and 102.5 MHz |
| bandwidth_mhz, peaking_db | model.loop.figures sampled at the reference rate, at the lock point of every band in use and at vdd/2 - 0.4, vdd/2 and vdd/2 + 0.4 V on the band chosen for 100 MHz, with icp code 3 and rsel code 3 |
| kvco_lock_mhz_v | slope of the band curve at each lock point |
| crossed_bandwidth_mhz, crossed_peaking_db | the same points with R, C1, C2 and the pump gain characterised at the other end of the temperature range (both ends at tt), the corner's curves otherwise |
| jitter_ps | mercer.bench.noise estimate from .noise and the impulse sensitivity, 10 kHz to 40 MHz, at the 100 MHz lock point, ss_hot only |
| spur_dbc | mercer.bench.spur from the transistor pfd, cp and lf in lock and the curve's Kvco |
| power_mw | sum of the block powers of the characterisation, each block printed |

The loop current in every transfer function is the mean of UP and DN at the point times the measured pump gain, and the edge model scales its pump pulses by the same gain (see the note on the model against the transistors on the phase step). The jitter estimate reads Icp from the pump tables, so it is given the parameters with the gain folded into them.

The bench saves time in four ways, each a choice and not a loss of a judged figure:
- The oscillator is read mostly on the vco bench's deck, as the characterisation note describes.
- Bands that a search only visits are read at mid-rail only, and the model refuses them anywhere else.
- The curves of the bands in use have 0.2 V steps outside the tuning window.
- The jitter estimate, about 90 s of CPU time, runs at ss_hot only, where its rows hold. At the other corners the bench prints that it was not computed.

## Results

Model on schematic parameters (`signoff sim signoff/mercer_quad.toml model --corner CORNER`, MERCER_JOBS=2). The jitter figure is an estimate from .noise and the impulse sensitivity.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_time (us), 97.5, 100, 102.5 MHz | at most 50 | 36.99, 35.30, 34.33 | 36.79, 35.80, 34.31 | 36.05, 36.25, 35.50 |
| loop_bandwidth (MHz), lowest and highest | 2 to 6 | 2.18, 3.39 | 1.71, 3.55 | 1.94, 2.56 |
| peaking (dB), highest | at most 2.5 | 2.17 | 2.12 | 2.90 |
| kvco_lock (MHz/V), lowest and highest | 40 to 75 | 62.7, 70.4 | 61.1, 70.7 | 53.1, 59.1 |
| crossed_bandwidth (MHz), lowest and highest | 2 to 6 | 2.22, 3.73 | 1.95, 4.05 | 2.50, 3.40 |
| crossed_peaking (dB), highest | at most 2.5 | 2.15 | 1.94 | 2.30 |
| jitter (ps rms, estimate) | at most 1.5 | not computed | 2.09 | not computed |
| reference_spur (dBc) | at most -40 | -87.0 | -87.0 | -88.3 |
| power (mW) | at most 35, tt | 26.88 | 24.58 | 31.35 |

The bandwidth and peaking misses are in the note on the loop gain at the window's ends. The jitter estimate rose from 1.80 ps, which it gave with the pump tables as the loop current, because the lower loop gain leaves more of the oscillator's tail noise (see the note on the tail current noise) inside the band. At ss_hot the oscillator gives 1.764 ps of it and the bias 1.071 ps.

## Run time

| Part, CPU seconds (wall) | tt | ss_hot | ff_cold |
|---|---|---|---|
| characterisation | 381 (212) | 409 (219) | 561 (311) |
| lock times and spur, side by side | 80 (67) | 67 (47) | 70 (55) |
| jitter estimate | | 89 (70) | |
| whole bench, as `time` gave it | 465 (282) | 569 (339) | 635 (369) |

Each corner ran alone on two cores while other benches shared the machine.
