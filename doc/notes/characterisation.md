# Characterisation at the corner

`mercer.bench.character.characterise(place, scope)` runs the block benches at the run's corner and returns the loop's parameters (model.parameters.Parameters, saved as place/parameters.json). The model bench and the loop bench both call it, and each runs its own. The scope "model" searches for the three reference frequencies, gives a curve to every band that pll_ctrl's search can end on, fits every rsel code, measures the filter and pump gain again at the other ends of the temperature range and sums the block powers. The scope "loop" searches for 100 MHz only, gives a curve to the band that the project's search chooses, and fits code 3.

| Part | Bench | Gives |
|---|---|---|
| first loaded point | `benches/vco_loaded.sp`, band 32 near mid-rail, after a warm-up | offset of the loaded deck from the vco bench's deck for the search, and the tank and tail levels that the other loaded points start from |
| band search | `benches/vco_bands.sp` at mid-rail, one run a band in one ngspice session | one reading of each band that either search races, the bands chosen and in use |
| band curves | `benches/vco_bands.sp` at each band in use | the shape of each curve |
| loaded points | `benches/vco_loaded.sp` near the lock point of the band chosen for each reference, and 14 ns more on the 100 MHz band | the offset added to the curves of that reference's bands, the powers of the oscillator side, the tank-to-clk delay |
| filter | `benches/vctrl_impedance.sp`, AC at the lock point | R for each rsel code, C1 and C2 |
| pump gain | `benches/pfdcp.sp`, two transients 10 ps either side of the zero-charge skew at vdd/2 | net charge per second of skew, taken with C1 as fitted |
| other temperatures | the filter at code 3 and the pump gain again, with a .temp line after the corner's header | the crossed figures of the model bench |
| static phase error | pfdcp bench search at vdd/2 | zero-charge skew, pfd and pump power in lock |
| pump tables | pfdcp pump currents at code 3, 0 V to vdd in 0.1 V steps | UP and DN currents |
| reset width | pfdcp reset width | time UP and DN are both high |
| lock_win | the circuit of `benches/lockwin.sp` with a short bisection | lock threshold within 12.5 ps, cell power |
| vwin | `benches/vwin.sp` | window thresholds, power |
| divider | divider bench chain | clk-to-fb delay, power of tspc_div2, tspc_cnt8 and retime_ff |

The fb delay is the tank-to-clk delay of the loaded deck plus the divider bench's clk-to-fb delay. The window thresholds are the levels where above and below assert. Past the rail that a side of the pump cannot reach, its current reads as a leakage of the wrong sign (17 nA for UP at 1.71 V at ss_hot), which the tables take as zero. A reading beyond 1 uA the wrong way fails the run.

## How it stays inside its time

A loaded point costs 8 to 12 s of CPU and a point of the vco bench's deck about 3 s, so the oscillator is read mostly on the lighter deck:
- Each band that a search only visits is read once, at mid-rail. The parameters hold it as a one-point curve, which the model accepts within 20 mV of its point and refuses elsewhere.
- Each band in use gets a curve at 0.1 V steps across vdd/2 +- 0.4 V and at 0.2 V steps from the window's ends towards the rails (13 points, 0.1 to 1.7 V at tt). Its point at mid-rail is the search's reading.
- The curves come from the vco bench's deck, shifted by the offset of one loaded point near the lock point of the band chosen for the same reference. The offset is -0.6 to +0.8 MHz at tt and ss_hot and +21.6 to +26.2 MHz at ff_cold, where the bank's plates are still settling when either deck is read.
- The lock threshold is bisected six times from the 1 ns and 0.2 ns bounds, not ten. At tt it reads 0.471 ns, against 0.473 ns from the lockwin bench.

The note on the bands that the logic's search can reach explains why two bands are in use for most references.

## Results

Schematic, from the model bench's characterisation (`signoff sim signoff/mercer_quad.toml model --corner CORNER`, MERCER_JOBS=2).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands in use for 97.5, 100, 102.5 MHz (chosen first) | 37 38, 29 28, 21 20 | 20 19, 13 12, 6 5 | 60 59, 49 48, 38 39 |
| lock vctrl, 100 MHz (V) | 0.936 | 0.888 | 0.975 |
| Kvco at that lock point (MHz/V) | 66.8 | 64.1 | 56.9 |
| search offset on band 32 (MHz) | +0.14 | +0.35 | +24.57 |
| pump UP, DN at vdd/2 (uA) | 308.1, 308.4 | 262.2, 262.7 | 368.7, 368.9 |
| charge gain near the zero (uA), pump_gain | 221.8, 0.719 | 206.0, 0.785 | 222.9, 0.604 |
| R, C1, C2 at code 3 (kohm, pF, pF) | 29.95, 10.26, 0.857 | 34.41, 11.49, 0.914 | 25.73, 9.10, 0.809 |
| reset width (ps) | 210.6 | 271.5 | 164.3 |
| tank to clk, clk to fb (ps) | 186.5, 74.9 | 232.9, 100.3 | 140.5, 58.2 |
| static phase error at vdd/2 (ps) | 11.1 | 15.4 | 6.7 |
| lock threshold (ns) | 0.471 | 0.622 | 0.371 |
| window thresholds (V) | 0.498, 1.301 | 0.472, 1.235 | 0.523, 1.371 |
| sum of block powers (mW) | 26.88 | 24.58 | 31.35 |

Block powers at tt, in mW: spine converters 13.468, divider converters 4.129, vco core 4.052, cml_div2 3.370, pfd and cp 1.115, bias 0.463, feedback divider 0.192, dummy load 0.048, vwin 0.037, lock_win 0.010, lf below 0.001.

## Run time

| Part, CPU seconds (wall) | tt | ss_hot | ff_cold |
|---|---|---|---|
| first loaded point, search and the benches that need no band | 140 (71) | 175 (88) | 213 (108) |
| band curves, six bands | 137 (71) | 157 (79) | 243 (123) |
| loaded points | 39 (30) | 37 (29) | 45 (34) |
| filter and pump gain, at the corner and the other temperatures | 65 (40) | 40 (22) | 60 (45) |
| in all | 381 (212) | 409 (219) | 561 (311) |

At ff_cold 10 points of the curves had not settled by 4.5 ns and ran again to 12 ns. The runs shared the machine with other benches.
