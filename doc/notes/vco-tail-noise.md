# Oscillator: tail current noise in the jitter estimate

## What failed

The random-jitter estimate missed the specification's 1.5 ps at ss_hot. It is an estimate from .noise and the oscillator's impulse sensitivity (schematic), integrated from 10 kHz to 40 MHz with the loop's continuous transfer functions. The model bench gave 2.09 ps at ss_hot with icp code 3 and rsel code 3, of which the oscillator gave 1.764 ps and the bias 1.071 ps.

The loop now resets to icp code 4 and rsel code 4, whose wider loop (about 4 MHz at ss_hot and tt) suppresses more of the oscillator's noise. Every figure below is taken at those codes, as the model bench takes it (`mercer.bench.model.jitter`): `noise.estimate` at the 100 MHz lock point, on the parameters that `characterise(place, "model")` writes at the same corner, with the pump gain folded into the pump tables. The first cell still misses the row at those codes.

| Source, first cell (ps rms) | tt | ss_hot |
|---|---|---|
| oscillator, after the loop | 1.617 | 1.511 |
| bias | 0.897 | 0.910 |
| pump and PFD | 0.259 | 0.335 |
| filter resistor | 0.059 | 0.068 |
| dividers and retiming | 0.038 | 0.052 |
| CML divider and converters | 0.030 | 0.034 |
| Total | 1.868 | 1.797 |

The lock points were band 29 at 0.937 V (tt) and band 13 at 0.881 V (ss_hot). The largest single devices at ss_hot were the tail mirror's diode xmdiode (1.211 ps), the tail gate filter resistor xrfilter (0.866 ps), and the bias cell's xmn1, xmp1, xmn2 and xo_vco (0.586, 0.361, 0.360 and 0.276 ps), whose noise reaches the tail through ib_vco. The free-running oscillator estimate was -87.8 dBc/Hz at 1 MHz at ss_hot and -86.9 dBc/Hz at tt.

## Cause

Slow noise of the tail current moves the oscillator's frequency. Kicks into ta alone give a common-mode ISF with a dc part of 0.50 at tt and 0.47 at ss_hot, against a differential ISF of 0.91 to 0.92 rms, so a slow current into the tail moves the phase almost as a current into the tank does. We checked the size of that path without the ISF. In a copy of the vco bench's deck (band 27, vctrl 0.907 V, tt), a dc current into the tail node moves the oscillator by 61 MHz/mA between +50 and -50 uA, where the ISF predicts 54 MHz/mA. A dc current into ta alone moves it by 33 MHz/mA, where the ISF predicts 24.

The varactors carry only a small part of that path. With their gates taken off the tank's dc level (attempt 1 below) the common-mode ISF's dc part fell only from 0.471 to 0.435 at ss_hot. The rest of the path lies in the other voltage-dependent capacitances on the tank and in the amplitude, which follow the tail current as well. These runs do not separate them.

Three things feed slow noise into the tail current:
- xrfilter is 31 kohm at the gate of a 456 um tail device. Below the filter's 2.9 MHz pole its 23 nV/sqrt(Hz) reaches the gate in full, and at 1 MHz it puts six times the tail device's own noise into the tail current (ss_hot, tank .noise).
- xmdiode is a 4/0.5 um device at 20 uA, and the tail copies its noise 114 times, eight times the tail device's own noise at 1 MHz.
- The bias cell's noise on ib_vco passes through xmdiode in the same way.

The filter's pole lies at the loop bandwidth, where the loop no longer suppresses oscillator noise, so the filter leaves these sources untouched exactly where they count. A larger filter capacitor alone is not enough. With xcfilter raised to 18 pF (pole near 290 kHz, scratch copy of the cell, ss_hot, icp code 3 and rsel code 3) the estimate stayed at 1.84 ps, because the stiffer tail gate slowed the amplitude's recovery after a kick and raised the common-mode ISF's dc part to 1.49.

## Attempts

### Attempt 1: varactor gates coupled off the tank's dc level

Each varactor gate was coupled to its tank node through 1 pF of cap_mim_m3_1 (22.2 x 22.2 um) and biased from the bank's plate divider through 5 kohm of res_high_po (0.35 x 4 um), which sets a time constant near 6 ns with the coupling capacitor and costs about 3 % of the tank's loss. The varactors were widened from 45/0.5 to 60/0.5 to make up the coupling loss. The aim was to stop the tank's common mode from tuning the varactors.

We ran the estimate alone on this cell, with the first cell's parameters at each corner and at its lock points, as a screen before the band benches.

| Source (ps rms) | tt, first cell | tt, attempt 1 | ss_hot, first cell | ss_hot, attempt 1 |
|---|---|---|---|---|
| oscillator, after the loop | 1.617 | 1.589 | 1.511 | 1.417 |
| bias | 0.897 | 0.882 | 0.910 | 0.856 |
| pump and PFD | 0.259 | 0.259 | 0.335 | 0.335 |
| Total | 1.868 | 1.837 | 1.797 | 1.692 |
| common-mode ISF, dc part | 0.496 | 0.478 | 0.471 | 0.435 |

The estimate fell by 2 % at tt and 6 % at ss_hot, and part of that came from the lower frequency of the coupled cell at the same band and vctrl (3.168 against 3.179 GHz in the kicked run at ss_hot). The common-mode path stayed almost whole, so the attempt was not carried on to the band benches. The two screens took 84 and 74 s of wall time and 109 and 99 s of CPU time.

### Attempt 2: degenerated tail mirror

Both devices of the tail mirror got a res_high_po resistor in their source. xmtail sits on 65 ohm (xrtail, two 5.73 x 1 um in parallel) and xmdiode on 7.4 kohm (xrdiode, 0.35 x 6.45 um), 114 times as much, so the mirror keeps its ratio. At 2.5 mA and gm/ID near 12 the tail's gm R is near 1.9, so any noise voltage on the tail gate reaches the tail current 2.9 times weaker, 8.7 times weaker in power. That covers xrfilter, the diode's own noise and the tail device's own gate noise. The resistor's own noise current is about a quarter of the undegenerated tail device's. The aim was to quieten the tail current where the loop cannot help, without a new slow node and without touching the tank.

The bias cell's noise current into ib_vco is still copied 114 times, because the degeneration of both sides keeps the mirror ratio, so the bias part hardly moves.

| Source (ps rms) | tt, first cell | tt, attempt 2 | ss_hot, first cell | ss_hot, attempt 2 |
|---|---|---|---|---|
| oscillator, after the loop | 1.617 | 0.560 | 1.511 | 0.438 |
| bias | 0.897 | 0.935 | 0.910 | 0.777 |
| pump and PFD | 0.259 | 0.258 | 0.335 | 0.338 |
| filter resistor | 0.059 | 0.058 | 0.068 | 0.069 |
| dividers and retiming | 0.038 | 0.038 | 0.052 | 0.052 |
| CML divider and converters | 0.030 | 0.030 | 0.034 | 0.034 |
| Total | 1.868 | 1.123 | 1.797 | 0.959 |
| common-mode ISF, dc part | 0.496 | 0.539 | 0.471 | 0.458 |
| free-running oscillator at 1 MHz (dBc/Hz) | -86.9 | -91.5 | -87.8 | -93.7 |

With attempt 2 the largest single devices at ss_hot are the bias cell's xmn1 (0.496 ps), xmdiode (0.325 ps), the bias cell's xmp1 and xmn2 (0.305 and 0.304 ps), xo_vco (0.233 ps) and xrfilter (0.231 ps). The lock points were band 29 at 0.949 V (tt) and band 13 at 0.860 V (ss_hot).

vco bench (`signoff sim signoff/mercer_quad.toml vco --corner C`, MERCER_JOBS=2, schematic):

| Figure | tt, first cell | tt, attempt 2 | ss_hot, first cell | ss_hot, attempt 2 | ff_cold, first cell | ff_cold, attempt 2 |
|---|---|---|---|---|---|---|
| f_low_ghz (at most 3.12) | 2.8876 | 2.8874 | 2.7003 | 2.7006 | 3.0534 | 3.0588 |
| f_high_ghz (at least 3.28) | 3.5383 | 3.5356 | 3.3786 | 3.3804 | 3.6774 | 3.6672 |
| overlap_steps (at least 0.333) | 3.32 | 3.30 | 2.37 | 2.38 | 0.35 | 0.92 |
| Kvco, all bands (MHz/V) | 42.6 to 81.4 | 42.5 to 77.6 | 25.1 to 76.1 | 25.1 to 74.8 | 46.1 to 83.1 | 46.0 to 75.2 |
| amplitude_v | 1.162 | 1.166 | 1.064 | 1.056 | 1.342 | 1.324 |
| vco_power_mw | 4.06 | 4.08 | 3.85 | 3.80 | 5.18 | 5.03 |
| points run again | 19 | 19 | 71 | 69 | 28 | 18 |

Kvco at the lock points of every band in use, from the characterisation at each corner (the model bench's lock points at 97.5, 100 and 102.5 MHz):

| Corner | first cell (MHz/V) | attempt 2 (MHz/V) |
|---|---|---|
| tt | 63.6 to 71.2 | 62.4 to 69.8 |
| ss_hot | 63.3 to 68.5 | 64.1 to 69.7 |
| ff_cold | 53.2 to 59.0 | 54.3 to 60.0 |

The lock points of every band in use lie between 0.68 and 1.01 V, inside the window at every corner. The vco power in the characterisation moved from 4.044 to 4.068 mW at tt and from 3.802 to 3.771 mW at ss_hot.

Run times, two ngspice processes, with other benches sharing the machine:

| Run | Wall | CPU |
|---|---|---|
| characterisation and estimate, ss_hot, first cell | 295 s | 508 s |
| characterisation and estimate, tt, first cell | 390 s | 660 s |
| characterisation and estimate, ss_hot, attempt 2 | 259 s | 447 s |
| characterisation and estimate, tt, attempt 2 | 366 s | 609 s |
| characterisation and estimate, ff_cold, first cell | 418 s | 719 s |
| characterisation, ff_cold, attempt 2 | 454 s | 770 s |
| vco bench, tt, attempt 2 | 422 s | 835 s |
| vco bench, ss_hot, attempt 2 | 546 s | 1048 s |
| vco bench, ff_cold, attempt 2 | 614 s | 1205 s |
| vco bench, tt, first cell | 355 s | 697 s |
| vco bench, ss_hot, first cell | 515 s | 1010 s |
| vco bench, ff_cold, first cell | 466 s | 923 s |

The estimate itself took 63 to 92 s of wall time in each run.

## Fix

The cell carries attempt 2. The estimate is 0.959 ps at ss_hot, within the specification's 1.5 ps and its stretch row of 1.2 ps, and 1.123 ps at tt. osc_low, osc_high and band_overlap hold at every corner. The band edges moved by at most 10 MHz, and amplitude and power by under 3 %.

At ff_cold band_overlap rose from 0.35 to 0.92 step. The worst pair is still bands 7 and 8, whose short reading the note on the oscillator's frequency after a kicked start explains, and the step between them now reads 27.7 MHz instead of 40.5 MHz. The tail current now follows a start-up offset of the tail gate 2.9 times more weakly, which is the likely reason, but we have not run that pair long to confirm it. Ten fewer points ran again there (18 against 28).

The resistor takes its headroom from the tail device, not from the core. In the kicked runs of the estimate the tail node runs at 0.445 V (ss_hot), 0.523 V (tt) and 0.608 V (ff_cold), as it did before, and xrtail drops 0.19, 0.16 and 0.15 V, which leaves at least 0.23 V across the tail device at ss_hot against its Vdsat of 0.13 V. ib_vco rises by 0.19 V at tt and 0.21 V at ss_hot, to 0.958 V there.

## What remains

Both items that this note left are settled in the note on the tail gate filter below the loop bandwidth, and the tail is no longer as this note describes it:
- The tail gate's filter is 2.0 Mohm into 3.6 pF with a bypass under hold, a pole of 12 to 21 kHz in place of 2.9 MHz. The bias's noise into the tail fell from 0.727 to 0.035 ps at tt, so the bias cell is left as it is.
- The estimate completes at ff_cold, with its kicks spaced by the kicked deck's own period.
- The tail now has 128 fingers and 2.8 mA, and xrtail is 58 ohm (see the note on the tuning gain at the lock points).
- The kicked runs above started the tail gate off its running level. With the 2.0 Mohm filter that shift was 38 mV at ss_hot, and with the filter of this note it partly decayed within the run, by an amount we did not measure. The figures above are those runs' own. The estimate now starts the gate at its running level and fits the drift to degree 10.
