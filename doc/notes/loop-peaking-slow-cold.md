# Loop peaking at slow and cold

## What failed

The supply runs from 1.71 V and the temperature from -20 C, so slow transistors at 1.71 V and -20 C with high passives are a corner of the specification's ranges, although the locked corners pair slow with hot. The model and loop benches ran tt, ss_hot and ff_cold only, and `make crossings` runs the block benches alone, so the loop was never judged there. The model bench's crossed rows put the filter and charge gain of -20 C beside ss_hot's band curves, whose Kvco is that of 100 C, so the highest Kvco never met the highest charge gain.

The rows slow_cold_peaking and slow_cold_bandwidth now hold the model bench's loop figures at ss_hot's process, passives, supply and coil at -20 C (`at = {temp = -20}` on ss_hot), at every lock point and at the window's low end, middle and high end of every band in use at every reference. On the cells of commit 1161550 (`signoff sim signoff/mercer_quad.toml model --corner ss_hot --at temp=-20`, MERCER_JOBS=2, schematic) they read:

| Point | Kvco | Charge gain | R at rsel 4 | Phase margin | Bandwidth | Peaking |
|---|---|---|---|---|---|---|
| band 9, window middle (0.855 V), 102.5 MHz | 82.5 MHz/V | 303.8 uA | 45.39 kohm | 40.7 deg | 6.160 MHz | 3.18 dB |
| band 17, lock point (0.924 V), 100 MHz | 75.4 MHz/V | 309.8 uA | 45.39 kohm | 41.9 deg | 5.888 MHz | 2.96 dB |

Ten of the twenty loop points were over 2.5 dB and four over 6 MHz. The same bench run on commit a9357d4 stopped in its jitter estimate (see below) after it had printed loop figures within 0.01 dB and 0.01 MHz of these.

## Cause

Three factors of the loop gain peak together near mid-window at slow and cold:
- Kvco of the bands in use reads 75.7 to 82.5 MHz/V at 0.855 V, against at most 71.6 at ss_hot's lock points.
- The charge gain peaks there (0.916 to 0.934 of the DC current, against 0.58 and 0.70 at the window's ends).
- The filter resistor peaks there too. Its bypass switches were standard-vt transmission gates (20 um nfet, 40 um pfet), and near mid-rail at 1.71 V and -20 C neither half is on: a DC sweep of one gate (scratch deck, kit models at ss, res and cap high) gives 6.8 kohm at 0.94 V, 1.7 kohm at 0.86 V and 3.0 kohm at 1.02 V. Fitting the filter at each 0.1 V of the window (`character.filter_impedance`, band 32, outside signoff) gives R at rsel 4 of 38.95 kohm at 0.455 V, 46.08 kohm at 0.955 V and 39.46 kohm at 1.255 V (scratch runs on the cells of commit a9357d4, which 1161550 keeps).

With R fitted at the 100 MHz lock point (0.924 V), the loop gain at band 9's window middle was about 1.2 times the highest that the locked corners reach, and its phase margin fell to 41 degrees.

## Fix

The six switch devices are now low-vt (nfet_01v8_lvt 20/0.15 um, pfet_01v8_lvt 40/0.35 um at its least length). The same DC sweep gives at most 0.35 kohm a gate across the window at slow and cold, 0.27 kohm at ss_hot and 0.13 kohm at ff_cold, and the fits across the window read (the same scratch runs on the cells of this fix):

| Conditions | R at rsel 4 across 0.455 to 1.255 V (vdd/2 +- 0.4 V) |
|---|---|
| ss, 1.71 V, -20 C | 38.80 to 39.34 kohm (was 38.95 to 46.08) |
| ss_hot | 41.20 to 41.61 kohm (was 41.54 to 42.37) |
| tt | 35.76 to 36.17 kohm |
| ff_cold | 30.75 to 31.19 kohm |

Closed gates at the window's ends lose a little too, so the floor at ss_hot's window top moves down slightly. Model bench through `signoff sim`, schematic, icp 4 and rsel 4, MERCER_JOBS=2. Before is commit a9357d4 at tt, ss_hot and ff_cold and commit 1161550 at slow and cold. After is the cells of commit 9593e27, run on commit 42ecc55 with its cell change as a local change (tt on the same cells with the slow and cold rows added), and the pfdcp bench the same way:

| Figure | Before | After |
|---|---|---|
| slow and cold, peaking, highest | 3.18 dB | 2.44 dB (band 9, 0.855 V, R 39.12 kohm, margin 44.8 deg) |
| slow and cold, bandwidth, highest | 6.160 MHz | 5.810 MHz |
| ss_hot, bandwidth, least | 2.244 MHz | 2.201 MHz |
| ss_hot, crossed bandwidth, least (listed miss) | 1.971 MHz | 1.943 MHz |
| ff_cold, crossed bandwidth, greatest | 5.588 MHz | 5.456 MHz |
| peaking, greatest at tt, ss_hot, ff_cold | 1.990, 2.276, 1.986 dB | 1.994, 2.276, 2.034 dB |
| static phase error, worst, and its span at ss_hot | 18.20 ps, 21.06 ps (.ci/run of commit 4394b71, same cells) | 18.21 ps, 21.05 ps |

The .ci/run of commit 12983c9 on a clean clone read the same: slow_cold_peaking 2.44 dB and slow_cold_bandwidth 5.81 MHz, loop_bandwidth 2.2005 MHz at least (ss_hot) and crossed_bandwidth 1.943 MHz at least (ss_hot, listed). The loop bench's comparisons moved a little against the .ci/run of commit 4394b71: model_agreement 10.99, 11.43 and 13.38 % to 10.73, 11.13 and 13.40 % (tt, ss_hot, ff_cold), settle_model_agreement 2.27, 1.62 and 3.63 % to 2.41, 1.91 and 3.42 %, settle_filter_match 2.99, 2.16 and 7.95 % to 2.89, 2.11 and 7.64 %. To see why the settling comparison grew at tt and ss_hot we ran the loop bench there again on commit a9357d4 (`signoff sim signoff/mercer_quad.toml loop --corner tt`, then ss_hot, MERCER_JOBS=2), which read the same 2.27 and 1.62 % as its .ci/run. The filter fitted at the lock point lost 1.18 kohm of R at tt (36.95 to 35.77 kohm) and 0.67 kohm at ss_hot, where the standard-vt gates had still added to it, and gained 0.03 to 0.04 pF of C2. The loop gain that fits the settling run best moved from 1.029 to 1.037 times the model's at tt and stayed at 1.042 and 1.041 at ss_hot, and with the model's gain off by a quarter the gap still reads 7.2 to 9.4 % at both corners against 7.4 to 9.2 % before, so the comparison still fails on the error it exists for. Which edges of the settling hold the larger gap was not studied.

The listed crossed_bandwidth miss at ss_hot grows by 0.028 MHz (1.4 %), because the -20 C filter that it borrows was fitted at ss_hot's lock point, where the old gates still added about 0.6 kohm.

## Margin left

The row reads 2.44 dB against 2.5, so little is left. The model's charge gain is read a few cycles after each change of skew, and the pump's net charge keeps moving for more than ten cycles after one, so the model understates the transistors' loop gain at this point (next section). The settling run on band 10 (chosen for 102.5 MHz) fits a loop gain 1.052 times the model's before the fix and 1.059 after it, and with the charge gain raised by 5 % the same points read 2.57 dB and 6.007 MHz (the model's own `loop.figures`, scratch script). The settling run on the 100 MHz band fits 0.980.

We also held the figures of the four runs above against a larger C1, a smaller C2, and R and Icp scaled together, with `loop.figures` on each run's parameters (scratch script, not in the repository). C1 x1.5 brings slow and cold to 2.26 dB with the other rows still met, but moves the listed crossed_bandwidth miss down to 1.904 MHz. A smaller C2, or a lower R with more pump current, lowers the peaking but takes the bandwidth at slow and cold past 6 MHz. None of these touches the cause, the spread of Kvco across the window and with temperature, so none was built.

Kvco peaks highest at slow and cold because the tank swings least there. The constant-gm bias gives the oscillator's tail less current when cold, and the oscillator draws 3.23 mW at slow and cold against 4.22 mW at ss_hot, 4.55 mW at tt and 5.25 mW at ff_cold (model bench's block powers, same runs), with a tank amplitude of 1.07 V against 1.18, 1.22 and 1.30 V. A smaller swing sharpens the varactors' step, so mid-window Kvco reads 82.5 MHz/V at slow and cold and 68.1 MHz/V at ss_hot on the bands in use. A tail current that holds its value when cold would bring the two together, but it moves the band plan, the jitter estimate and the oscillator's start-up at every corner, and was not tried here.

## Model against transistors there

`make cold-step` runs the whole transistor loop at slow and cold on the band chosen for 102.5 MHz, started in lock, with the reference stepped by 150 ps for 40 cycles, and the model from the same start (runs/cold-step.txt).

| Cells | Band, lock point | Transistors, fb(step) - fb(plain) at its peak | Model at its peak | Largest gap, share of the step |
|---|---|---|---|---|
| commit 1161550 | 10 at 0.838 V, Kvco 83.1 MHz/V | 196.5 ps at cycle 14 (31 % over) | 188.8 ps at cycle 15 (26 % over) | 8.05 % |
| commit ad343a7 (this fix) | 10 at 0.838 V, Kvco 83.1 MHz/V | 195.8 ps at cycle 14 (31 % over) | 187.7 ps at cycle 16 (25 % over) | 8.75 % |

The model stays within the specification's 20 % of the step, but the transistors overshoot more than the model, before and after the fix alike. We refitted the edge model to each record with its charge as the one unknown, as the settling comparison does (scratch script on the records' own parameters and start, not in the repository):

| Cells | Charge scale that fits best, gap left | Loop figures at the lock point, model's gain | At the fitted gain |
|---|---|---|---|
| commit 1161550 | x1.13, 3.45 % | R 40.87 kohm, 5.82 MHz, 2.64 dB | 339.5 uA, 6.31 MHz, 3.00 dB |
| commit ad343a7 | x1.14, 3.67 % | R 39.11 kohm, 5.71 MHz, 2.48 dB | 343.8 uA, 6.23 MHz, 2.85 dB |

So on the transistors the fix takes about 0.15 dB off at this lock point, where the old gates added only 1.8 kohm, and the loop there still peaks above 2.5 dB and runs above 6 MHz. The rows read the model, whose charge gain is 13 to 14 % under the transistors' at this point. The same shortfall shows at the locked corners, where the transistors correct 11, 12 and 17 % further than the model by the tenth cycle of the loop bench's 50 ps step at tt, ss_hot and ff_cold (52.9 against 47.6 ps at tt, .ci/run of commit 12983c9; DR-29, not built). The larger drop in the rows (3.18 to 2.44 dB) is partly the single filter fit that the model bench takes at the 100 MHz lock point (0.924 V), where the old gates were near their worst; with the low-vt gates R is flat across the window, so that fit now holds at every loop point within 1.4 %.

## Jitter estimate at slow and cold

The model bench first stopped at slow and cold in its jitter estimate, because the feedback-edge deck's retiming flop started with fb high there, which left the pfd's dn set from the start with no rising edge to trace. The deck now releases the pfd's en at 2 ns, after fb has fallen. The estimate at slow and cold then reads 0.323 ps before the fix and 0.309 ps after it (estimate from .noise and the impulse sensitivity, schematic), with the free-running oscillator at -116.0 dBc/Hz at 1 MHz.
