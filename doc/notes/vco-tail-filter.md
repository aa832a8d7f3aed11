# Oscillator: tail gate filter below the loop bandwidth

## What failed

The jitter estimate gave the bias noise that reaches the oscillator's tail as most of the jitter. In the sign-off run of commit 6890423 (model bench, schematic, estimate from .noise and the impulse sensitivity) the bias gave 0.734 of 0.900 ps at tt and 0.520 of 0.683 ps at ss_hot, and the part "bias: into the tail" alone 0.727 ps at tt. The largest single devices at tt were the bias cell's xmn1 (0.490 ps), the tail mirror's diode xmdiode (0.353 ps), the bias cell's xmn2 and xmp1 (0.289 and 0.277 ps), xo_vco (0.241 ps) and the tail filter's resistor xrfilter (0.239 ps). The free-running oscillator read -91.6 dBc/Hz at 1 MHz at tt. At ff_cold the estimate did not complete, and the model bench ran it at tt and ss_hot only. We ran the model bench at tt on the same cells again (commit 66cf257) and it gave the same 0.900 ps.

## Cause

The tail gate was filtered by 31 kohm into 1.8 pF, a pole of 2.9 MHz. That lies at the loop bandwidth (2 to 6 MHz), where the loop no longer suppresses the oscillator's noise, so the noise of ib_vco (the bias cell's outputs and xmdiode) and of xrfilter itself reached the tail current untouched exactly where it counts.

At ff_cold the kicks of the impulse sensitivity run were spaced by the period of the characterised curve (3.200 GHz), while the kicked deck ran at 3.183 GHz, and over 24 kicks the phases left a gap of 0.16 cycle, above the 0.15 that the fit accepts.

## Fix

### Filter and bypass

The filter is now 2.0 Mohm of res_high_po (0.35 x 2000 um) into 3.6 pF of cap_mim_m3_1 (42.4 x 42.4 um), which the tail device's own gate adds to. A new last port of the vco cell, settle, closes a transmission gate across the resistor (nfet 8/0.15 and pfet 16/0.15, the pfet driven through a minimum inverter in the cell). The top level wires settle to hold, which pll_ctrl keeps high from reset through the warm-up and the band search and drops when the loop closes, so the bypass opens with the gate already at its operating point.

An AC run of the gate node (bias, vco and coil at the operating point, band 32 at 0.9 V, schematic, a scratch deck on commit 1ab2fe1) gives:

| Corner | Gate capacitance | Pole, bypass open | Pole, bypass closed |
|---|---|---|---|
| tt | 5.46 pF | 14.6 kHz | 2.1 MHz |
| ss_hot | 5.98 pF | 11.6 kHz | 1.6 MHz |
| ff_cold | 4.42 pF | 20.9 kHz | 3.1 MHz |
| ss at -20 C | 6.14 pF | 12.0 kHz | 0.78 MHz |

Noise on ib_vco at a 3 MHz offset thus reaches the gate over 40 dB weaker than before. Above its pole the resistor's own noise on the gate falls as 4kT / (R (2 pi C f)^2), so a larger capacitor helps more than a larger resistor. The capacitor is bounded by the start, because ib_vco's 20 uA charges the whole gate through the bypass. A first try with 1.0 Mohm into 1.8 pF (poles of 35 to 66 kHz) gave 0.323 ps at tt with xrfilter at 0.111 ps (estimate on the tt parameters of the run on commit 66cf257, before the gate start and the drift fit below).

The bypass must settle the gate inside the warm-up at slow and cold, where the bias starts slowest and the switch has least overdrive at the gate's 0.92 V. An nfet alone left the gate 3.35 mV short 1 us after en rose at ss_hot at 2.5 um, and at 8 um 0.29 mV short at ss_hot but 1.68 mV at ss and -20 C, with steps of -0.95, -0.69 and -1.16 mV at tt, ss_hot and ff_cold when hold dropped (start-up deck below, scratch and signoff sim runs). The pmos half of the transmission gate brings the slow and cold start to 0.71 mV, and its opposite charge cuts the step to -0.28 mV at tt. About half of what remains at slow and cold is ib_vco itself, still 0.5 mV under its final value, because the whole gate hangs on it through the bypass.

A millivolt on the gate moves the oscillator by 0.61 MHz (tt, band 32 at 0.9 V, the vco bench's deck with the bypass open and the gate preset 2 mV above its operating point).

### Leakage and the step at release

The gate carries no dc current, except for the junction leakage of the bypass, which flows through 2.0 Mohm once the bypass opens. The nfet's drain leaks to vss and the pfet's to its well on vdd, so the two partly cancel. At the operating point (same deck as the AC run) the gate sits with the bypass open against closed:

| Corner | Open less closed |
|---|---|
| tt | -0.1 uV |
| ss_hot (100 C) | +9.3 uV |
| ff_cold | +0.1 uV |
| ff at 100 C | +7.7 uV |
| tt at 100 C | +8.6 uV |
| ss at -20 C | -0.3 uV |

The largest, 9.3 uV, moves the oscillator by under 0.01 MHz after the loop closes. With the nfet alone it was -31.8 uV at ss_hot.

The charge that the bypass releases as it opens steps the gate by 0.1 to 0.46 mV (start-up deck below), under 0.3 MHz. The step falls back with the filter's 8 to 14 us, and the loop takes it out while it acquires, against a band search residual of up to 11 MHz.

### Start-up deck

`benches/tail_start.sp` (bench tailstart) starts the bias and the oscillator from rest with hold high: en rises at 20 ns through two kit inverters, the band is the reset band 32, and the filter's hold ties vctrl to mid-rail. It reads the gate over 2 ns ending 1 us after en rises, against the gate of the operating point under hold, and the step 15 to 20 ns after hold drops. Project row tail_gate_settled holds the first within 1 mV. A fault (tests/faults/vco_tail_bypass.patch) takes the bypass out, and the row must fail on it.

| Figure (schematic) | tt | ss_hot | ff_cold | ss at -20 C | ff at 100 C, 1.71 V |
|---|---|---|---|---|---|
| tail_gate_error_mv | 0.045 | -0.034 | 0.010 | -0.711 | 0.440 |
| tail_gate_release_mv | -0.279 | -0.101 | -0.456 | -0.136 | 0.086 |
| tank_swing_v | 1.206 | 1.103 | 1.314 | 1.009 | 1.318 |
| wall and CPU (s) | 52 | 52 | 59 | 52 | 53 |

With the fault applied the row read -750.9 mV at tt: the gate had reached 0.180 V of its 0.930 V after 1 us, and the tank had not started. The deck uses 20 ps steps, because it reads the gate and not the tank's frequency. At ss_hot, with the nfet alone, 10 ps steps read the gate 0.06 mV nearer its final value in twice the time (80 against 42 s of CPU).

### Every deck that holds the vco

| Deck | settle | Why |
|---|---|---|
| cells/pll.sp, and through it the loop's transistor runs | hold | as in the chip; the runs hold hold low, so the bypass is open |
| loop settling, pulse and impedance decks (mercer/bench/loop.py) | hold, low | the tank is held, only the tuning port loads vctrl |
| benches/isf.sp, the tank noise deck (mercer/bench/noise.py) | vss, open | the estimate is for the locked loop |
| benches/vco_loaded.sp | hold, low | wired as the top level |
| benches/spur.sp, benches/vctrl_impedance.sp | hold, low | the loop in lock, tank shorted or AC |
| benches/vco_bands.sp, the vco bench's ripple deck, benches/quad.sp | vdd, closed | block benches; the dc point is the same, and a disturbed gate comes back within 50 to 150 ns, as with the first filter |
| benches/tail_start.sp | hold | the start under hold and the release |

A filter that carries no dc current starts at its steady state from the operating point (see the note on a start that is already in lock), and the decks that start the tank with its tail at the running level keep it there. In a 150 ns run of the vco bench's deck at ss_hot (band 11 at 0.77 V) the gate stayed within 0.05 mV of ib_vco from 4.5 ns on, with the bypass open or closed, and in the loaded deck at ss_hot (band 11 at 0.77 and 0.9 V) within 0.07 mV at the end of each run.

The impulse sensitivity deck is the exception. It starts the tank with a 0.1 V kick from vdd/2 and the tail at its operating point, and the tail's step carried the gate 38.4 mV above ib_vco at ss_hot (band 11 at 0.7745 V), which ran the tail current about 0.45 mA high for the whole run. With the first filter that shift had partly decayed within the run, and we did not measure how far. The estimate now finds the shift in two unkicked runs of the same start, starts the gate against it by `.ic` with the secant of the two, and checks a third run. The gate then runs 0.03 mV off ib_vco at ss_hot, and the estimate refuses a kicked run whose gate is more than 0.5 mV off.

### Kick spacing and the drift fit

The kicks are now spaced by the period of that third unkicked run, read from 3 ns to 5 ns. The largest phase gap is 0.07 to 0.08 cycle at every corner.

With the gate at its running level the deck's slow drift (the bias of cml_div2 falls by about 5 mV over the run, the bank's plate by 1 mV) took a shape that the sixth-degree drift polynomial missed. The fit then took the drift for an amplitude settling of 0.93 a crossing and gave a differential Gamma rms of 1.9 to 2.1 at tt and a common-mode dc part of 1.2 to 1.5, which put the free-running oscillator at -104.9 dBc/Hz and the estimate at 0.381 ps (model bench at tt, commit dc5f9cb). Refitting the records of commit dc5f9cb with more drift terms:

| Drift degree | 4 | 6 | 8 | 10 | 12 | 14 |
|---|---|---|---|---|---|---|
| tt, Gamma rms | 2.445 | 1.996 | 0.919 | 0.890 | 0.886 | 0.890 |
| tt, fit rms (fs) | 28.7 | 15.9 | 8.8 | 6.9 | 6.0 | 5.7 |
| ss_hot, Gamma rms | 2.255 | 1.271 | 0.891 | 0.875 | 0.871 | 0.869 |
| ff_cold, Gamma rms | 2.694 | 1.650 | 0.932 | 0.903 | 0.900 | 0.903 |
| tt on commit 66cf257, Gamma rms | 1.093 | 0.937 | 0.917 | 0.911 | 0.911 | 0.912 |

The fit now uses degree 10 and refuses a record where two more terms move the Gamma rms by over 5 %. The records of the first cell barely move with the degree, so its figures above stand.

## Results

Model bench (`signoff sim signoff/mercer_quad.toml model --corner C`, MERCER_JOBS=2, commit 1ab2fe1, schematic). Every jitter figure is an estimate from .noise and the impulse sensitivity at the 100 MHz lock point.

| Source (ps rms, estimate) | tt | ss_hot | ff_cold |
|---|---|---|---|
| oscillator | 0.112 | 0.114 | 0.137 |
| pump and PFD | 0.214 | 0.298 | 0.177 |
| bias | 0.100 | 0.143 | 0.091 |
| of which into the tail | 0.035 | 0.028 | 0.057 |
| of which into the pump | 0.094 | 0.140 | 0.071 |
| filter resistor | 0.049 | 0.062 | 0.042 |
| dividers and retiming | 0.050 | 0.067 | 0.043 |
| CML divider and converters | 0.041 | 0.045 | 0.043 |
| total | 0.274 | 0.364 | 0.252 |
| free-running oscillator at 1 MHz (dBc/Hz) | -112.9 | -114.0 | -111.5 |
| lock point | band 28 at 0.976 V | band 11 at 0.775 V | band 46 at 0.886 V |
| differential Gamma rms, common-mode dc | 0.890, +0.469 | 0.844, +0.389 | 0.938, +0.530 |
| largest phase gap of the kicks (cycle) | 0.079 | 0.072 | 0.073 |
| estimate, wall and CPU (s) | 66, 78 | 62, 74 | 70, 82 |
| whole bench, wall and CPU (s) | 438, 733 | 370, 622 | 565, 844 |

The same runs on commit 0748969, whose bypass was the nfet alone, gave the same figures to the printed digits, except 0.299 and 0.044 ps at ss_hot and 0.136 and 0.176 ps at ff_cold.

Project rows jitter_every_corner (at most 0.6 ps) and free_running_phase_noise (at most -100 dBc/Hz) hold at every corner. The largest tank devices are now the tail device itself (0.074, 0.069 and 0.092 ps at tt, ss_hot and ff_cold) and xrfilter (0.046, 0.038 and 0.071 ps). The pump's own noise is the largest source at every corner.

At tt the search chose band 28 instead of band 27, and the estimate's lock point moved with it (band 27 at 0.823 V before). The curves at mid-rail moved by under 0.3 MHz. The reference spur at tt read -116.0 dBc at that lock point, against -93.7 dBc at band 27.

The bias cell is left as it is. Its noise into the tail is 0.035, 0.028 and 0.057 ps at tt, ss_hot and ff_cold, 1.6, 0.6 and 5.1 % of the variance. What remains of the bias share reaches the pump through ib_cp.

## Runs

Every run below is `signoff sim signoff/mercer_quad.toml BENCH --corner C --samples 0 -j 1` with MERCER_JOBS=2 on commit 1ab2fe1, on the schematic (cml_div2 and cml2cmos from their extraction where a bench holds them), with other benches sharing the machine.

| Bench, corner | Figures | Wall, CPU (s) |
|---|---|---|
| vco, ss_hot | f_high_ghz 3.3585 (at least 3.28), f_low_ghz 2.7051, overlap_steps 2.598, band_settling_mhz 0.291 | 261, 515 |
| vco, ff_cold | f_low_ghz 3.0594 (at most 3.12), f_high_ghz 3.6624, overlap_steps 3.597, band_settling_mhz 0.412 | 291, 573 |
| quad, tt | quadrature 0.497 deg, duty cycle 50.54 to 50.61 %, quad_band 0.022 step (band 28) | 55, 63 |
| loop, tt | every row met: model_agreement 10.99 %, tran_drift 0.20 ps a cycle, settle_filter_match 2.99 %, settle_model_agreement 2.27 % (band 28) | 727, 1039 |
| tailstart, every corner and two crossings | table above | 52 to 59, the same |
| model, tt, ss_hot, ff_cold | table above | table above |

The vco bench read the same band plan as before the change (3.3586 GHz at ss_hot and 3.0594 GHz at ff_cold in the sign-off run of 6890423). The band edges moved by 0.1 MHz or less. The loop and quad benches ran at tt only, and not at ss_hot or ff_cold.
