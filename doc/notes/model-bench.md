# Model bench

`python3 -m mercer.bench.model` characterises the blocks at its corner (scope "model" of the characterisation), then judges the loop model built from those parameters. It shares no result with another bench and keeps no cache.

| Figure | How |
|---|---|
| lock_time_us | pll_ctrl in Icarus through cocotb around model.edges.Loop, reset release to lock, at 97.5, 100 and 102.5 MHz |
| bandwidth_mhz, peaking_db | model.loop.figures sampled at the reference rate, at the lock point of every band in use and at vdd/2 - 0.4, vdd/2 and vdd/2 + 0.4 V on the band chosen for 100 MHz, at LOOP's reset codes in pll_ctrl's register table |
| kvco_lock_mhz_v | slope of the band curve at each lock point |
| crossed_bandwidth_mhz, crossed_peaking_db | the same points with R, C1, C2 and the pump gain characterised at the other end of the temperature range (both ends at tt), the corner's curves otherwise |
| jitter_ps | mercer.bench.noise estimate from .noise and the impulse sensitivity, 10 kHz to 40 MHz, at the 100 MHz lock point, printed by source at every corner |
| free_running_dbc_hz | the same estimate's free-running oscillator, tank and bias devices, at 1 MHz |
| spur_dbc | mercer.bench.spur from the transistor pfd, cp and lf in lock and the curve's Kvco |
| power_mw | sum of the block powers of the characterisation, each block printed |

The loop current in every transfer function is the mean of UP and DN at the point times the measured pump gain, and the edge model scales its pump pulses by the same gain (see the note on the model against the transistors on the phase step). The jitter estimate reads Icp from the pump tables, so it is given the parameters with the gain folded into them.

The bench saves time in three ways, each a choice and not a loss of a judged figure:
- The oscillator is read mostly on the vco bench's deck, as the characterisation note describes.
- Bands that a search only visits are read at mid-rail only, and the model refuses them anywhere else.
- The curves of the bands in use have 0.2 V steps outside the tuning window.

## Results

Model on schematic parameters at icp 4 and rsel 4, with the oscillator's degenerated tail mirror, from the sign-off run of commit e6e233b (`.ci/run` on a clean clone). The jitter figure is an estimate from .noise and the impulse sensitivity.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_time (us), 97.5, 100, 102.5 MHz | at most 50 | 36.42, 35.58, 34.93 | 37.48, 35.16, 34.57 | 36.64, 35.92, 35.18 |
| loop_bandwidth (MHz), lowest and highest | 2 to 6 | 2.97, 4.50 | 2.40, 4.54 | 2.44, 3.36 |
| peaking (dB), highest | at most 2.5 | 1.68 | 1.62 | 2.30 |
| kvco_lock (MHz/V), lowest and highest | 40 to 75 | 62.4, 69.8 | 64.1, 69.7 | 54.3, 59.9 |
| crossed_bandwidth (MHz), lowest and highest | 2 to 6 | 3.09, 4.72 | 2.81, 5.19 | 3.19, 4.38 |
| crossed_peaking (dB), highest | at most 2.5 | 1.62 | 1.84 | 1.87 |
| jitter (ps rms, estimate) | at most 1.5, ss_hot | 1.04 | 0.87 | not computed |
| reference_spur (dBc) | at most -40 | -85.6 | -87.7 | -86.6 |
| power (mW) | at most 35, tt | 27.04 | 24.63 | 31.56 |

The note on the loop gain at the window's ends has the codes behind the bandwidth and peaking rows, and the note on the tail current noise the change that brought the jitter estimate from 1.62 ps to 0.87 ps at ss_hot. The estimate now runs at every corner, about 80 s of CPU time, and the note on the tail gate filter below the loop bandwidth has its figures on the filtered tail.

## Run time

| Part, CPU seconds (wall) | tt | ss_hot | ff_cold |
|---|---|---|---|
| characterisation | 484 (493) | 468 (188) | 722 (328) |
| lock times and spur, side by side | 92 (95) | 99 (81) | 213 (196) |
| jitter estimate | | 113 (90) | |
| whole bench, as `time` gave it | 580 (591) | 685 (362) | 940 (527) |

tt ran on one core beside the loop bench, and ss_hot and ff_cold on three cores (MERCER_JOBS), while other benches shared the machine.
