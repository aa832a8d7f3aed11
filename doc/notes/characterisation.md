# Characterisation at the corner

`mercer.bench.character.characterise(place, scope)` runs the block benches at the run's corner and returns the loop's parameters (model.parameters.Parameters, saved as place/parameters.json). The model bench and the loop bench both call it, and each runs its own. The scope "model" searches for the three reference frequencies, gives a curve to every band that pll_ctrl's search can end on, fits every rsel code, measures the filter and pump gain again at the other ends of the temperature range and sums the block powers. The scope "loop" searches for 100 MHz only, gives a curve to the band that the project's search chooses, and fits the loop's rsel code only.

The loop's codes are the reset values of LOOP in pll_ctrl's register table (icp 4 and rsel 4), read from the generated `mercer.logic.registers` through `mercer.logic.loop_codes`. The pump tables, the pump gain and the filter fits at the other temperatures are taken at those codes. The static phase error and the pfd and pump power still come from the pfdcp bench at its own pump code 3.

The loaded deck's filter takes the loop's rsel code too, but it still held code 3 in the runs of the results below. The code moves only how far vctrl settles in a run. At tt a loaded point on band 29 read 3197.585 MHz at 0.9142 V with rsel 3 and 3197.413 MHz at 0.9116 V with rsel 4, which is the same curve within 0.01 MHz (`mercer.bench.character.loaded_points` at each code, schematic).

| Part | Bench | Gives |
|---|---|---|
| first loaded point | `benches/vco_loaded.sp`, band 32 near mid-rail, after a warm-up | offset of the loaded deck from the vco bench's deck for the search, and the tank and tail levels that the other loaded points start from |
| band search | `benches/vco_bands.sp` at mid-rail, one run a band in one ngspice session | one reading of each band that either search races, the bands chosen and in use |
| band curves | `benches/vco_bands.sp` at each band in use | the shape of each curve |
| loaded points | `benches/vco_loaded.sp` near the lock point of the band chosen for each reference, and 14 ns more on the 100 MHz band | the offset added to the curves of that reference's bands, the powers of the oscillator side, the tank-to-clk delay |
| filter | `benches/vctrl_impedance.sp`, AC at the lock point with the pump at the loop's icp code | R for each rsel code, C1 and C2 |
| pump gain | `benches/pfdcp.sp` at the loop's codes with a 0 V source between the pump and vctrl, two transients 10 ps either side of the zero-charge skew at vdd/2 | net charge per second of skew, the source's current integrated over two cycles |
| other temperatures | the filter at the loop's rsel code and the pump gain again, with a .temp line after the corner's header | the crossed figures of the model bench |
| static phase error | pfdcp bench search at vdd/2 | zero-charge skew, pfd and pump power in lock |
| pump tables | pfdcp pump currents at the loop's icp code, 0 V to vdd in 0.1 V steps | UP and DN currents |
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

Schematic, from the model bench's characterisation at icp 4 and rsel 4 (`signoff sim signoff/mercer_quad.toml model --corner CORNER`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands in use for 97.5, 100, 102.5 MHz (chosen first) | 37 38, 29 28, 21 20 | 20 19, 13 12, 6 | 59 58, 48 49, 38 39 |
| lock vctrl, 100 MHz (V) | 0.938 | 0.881 | 0.906 |
| Kvco at that lock point (MHz/V) | 67.6 | 65.6 | 59.1 |
| search offset on band 32 (MHz) | +0.14 | +0.35 | +24.57 |
| pump UP, DN at vdd/2 (uA) | 385.1, 385.3 | 327.7, 328.5 | 460.8, 460.6 |
| charge gain near the zero (uA), pump_gain | 267.6, 0.695 | 247.9, 0.756 | 260.4, 0.565 |
| zero of the pump gain from the pfdcp search's zero (ps) | -1.11 | -0.60 | -0.60 |
| R, C1, C2 at rsel 4 (kohm, pF, pF) | 34.89, 10.24, 0.926 | 40.14, 11.47, 0.987 | 29.67, 9.07, 0.908 |
| reset width (ps) | 210.6 | 271.5 | 164.3 |
| tank to clk, clk to fb (ps) | 186.5, 74.9 | 232.9, 100.3 | 140.4, 58.2 |
| static phase error at vdd/2 (ps), pump code 3 | 11.0 | 15.4 | 6.7 |
| lock threshold (ns) | 0.471 | 0.622 | 0.371 |
| window thresholds (V) | 0.498, 1.301 | 0.472, 1.235 | 0.523, 1.371 |
| sum of block powers (mW) | 26.88 | 24.57 | 31.28 |

The zero of the pump gain lies within 1.2 ps of the zero found at code 3, against the 10 ps either side that the gain is read over.

Block powers at tt, in mW: spine converters 13.469, divider converters 4.130, vco core 4.044, cml_div2 3.370, pfd and cp 1.118 (pump code 3), bias 0.463, feedback divider 0.192, dummy load 0.048, vwin 0.037, lock_win 0.010, lf below 0.001.

## Run time

| Part, CPU seconds (wall) | tt | ss_hot | ff_cold |
|---|---|---|---|
| first loaded point, search and the benches that need no band | 140 (181) | 159 (71) | 168 (98) |
| band curves | 166 (168) | 156 (53) | 324 (115) |
| loaded points | 40 (48) | 40 (27) | 50 (42) |
| filter and pump gain, at the corner and the other temperatures | 81 (88) | 60 (31) | 71 (49) |
| in all | 484 (493) | 468 (188) | 722 (328) |

tt ran on one core, ss_hot and ff_cold on three. At ff_cold 7 loaded points had not settled by 4.5 ns and ran again to 12 ns. The runs shared the machine with other benches.
