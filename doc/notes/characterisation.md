# Characterisation at the corner

`mercer.bench.character.characterise(place, scope)` runs the block benches at the run's corner and returns the loop's parameters (model.parameters.Parameters, saved as place/parameters.json). The model bench and the loop bench both call it, and each runs its own. The scope "model" searches for the three reference frequencies and fits every rsel code; the scope "loop" searches for 100 MHz only, fits code 3 and leaves out the block powers.

| Part | Bench | Gives |
|---|---|---|
| band search | `benches/vco_loaded.sp`, two points about mid-rail for each band tried | the bands visited and chosen for 97.5, 100 and 102.5 MHz |
| band curves | `benches/vco_loaded.sp`, presets 0 V to vdd in 0.1 V steps | the curve of each chosen band |
| power point | `benches/vco_loaded.sp`, 14 ns at mid-rail in the 100 MHz band | powers of the oscillator side, tank-to-clk delay |
| filter | `benches/vctrl_impedance.sp`, AC at the lock point | R for each rsel code, C1 and C2 |
| static phase error | pfdcp bench search at vdd/2 | zero-charge skew, pfd and pump power in lock |
| pump tables | pfdcp pump currents at code 3, 0 V to vdd in 0.1 V steps | UP and DN currents |
| reset width | pfdcp reset width | time UP and DN are both high |
| lock_win, vwin | `benches/lockwin.sp`, `benches/vwin.sp` | lock threshold, window thresholds, their powers |
| divider | divider bench chain | clk-to-fb delay, power of tspc_div2, tspc_cnt8 and retime_ff |

The fb delay is the tank-to-clk delay of the loaded deck (rising tank crossing to the clock converter's output, with its tspc_div2 and retime_ff load) plus the divider bench's clk-to-fb delay. The window thresholds are the levels where above and below assert. Past the rail that a side of the pump cannot reach, its current reads as a leakage of the wrong sign (17 nA for UP at 1.71 V at ss_hot), which the tables take as zero; a reading beyond 1 uA the wrong way fails the run.

## Results

Schematic, `python3 -m mercer.bench.character` with MERCER_CORNER set and MERCER_JOBS=2, scope "model". The ss_hot run read its points up to 6.3 ns, the others up to 6.1 ns.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands for 97.5, 100, 102.5 MHz | 37, 29, 21 | 20, 13, 6 | 59, 48, 38 |
| lock vctrl, 100 MHz (V) | 0.935 | 0.888 | 0.891 |
| Kvco at the lock point (MHz/V) | 67.5 | 64.2 | 61.8 |
| pump UP, DN at vdd/2 (uA) | 308.1, 308.4 | 262.2, 262.7 | 368.7, 368.9 |
| reset width (ps) | 210.6 | 271.5 | 164.3 |
| tank to clk, clk to fb (ps) | 186.5, 74.9 | 232.9, 100.3 | 140.4, 58.2 |
| static phase error at vdd/2 (ps) | 11.1 | 15.4 | 6.7 |
| lock threshold (ns) | 0.473 | 0.624 | 0.372 |
| window thresholds (V) | 0.498, 1.301 | 0.472, 1.235 | 0.523, 1.371 |
| sum of block powers (mW) | 26.87 | 24.58 | 31.27 |
| wall, CPU (s) | 788, 1073 | 569, 1027 | 611, 1088 |

Block powers at tt, in mW: spine converters 13.458, divider converters 4.127, vco core 4.052, cml_div2 3.370, pfd and cp 1.115, bias 0.463, feedback divider 0.192, dummy load 0.048, vwin 0.037, lock_win 0.010, lf below 0.001.

## Run time

| Part, CPU seconds | tt | ss_hot | ff_cold |
|---|---|---|---|
| band search, three references | 335 | 303 | 282 |
| band curves, three bands | 555 | 476 | 560 |
| power point | 20 | 20 | 22 |
| filter impedance, eight codes | 8 | 8 | 25 |
| pfdcp, lockwin, vwin and divider benches | 153 | 219 | 196 |

A point of the loaded deck costs 8 to 12 s of CPU, so the oscillator takes four fifths of the time. The runs shared the machine with other benches, which raises the CPU time of each ngspice process by up to a half against a quiet machine.
