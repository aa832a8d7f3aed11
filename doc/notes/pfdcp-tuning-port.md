# Pump bench: the oscillator's tuning port on vctrl

## Status: taken out again

The deck below was built on branch pumpload (commits 06095c7 to 523f4c8) and merged, and the .ci/run of the merge (commit 301d5a8, clean clone) failed on it. The loop bench's characterisation at ff_cold read the charge gain at its lock point (0.884 V) as 0.295 of the DC current, where the model bench in the same run read 0.751 at 0.886 V and the window's points read 0.74 to 0.81, so the model corrected the 50 ps step too slowly and model_agreement read 20.28 % against at most 20. The model bench at tt stopped, because the gain search found no zero within four steps at 1.1 V with the pump at -20 C, from a first pair of charges about 0.2 pC off zero at 10 ps either side. Both point to a charge on the loaded deck that does not follow the skew, and its cause is not found yet. The pfdcp deck is back to the filter and lock_win alone (commit 2c7c929), and DR-28 stands in signoff/pending as pump_loaded_deck. The figures below are those of the branch's own runs.


The pfdcp deck now carries on vctrl what the pll carries there:

- the vco cell, wired as in the pll, with its tank held at the running tank common mode and its bank at the middle code;
- vwin on vctrl;
- lock_win on UP and DN, as before.

The vco's own input diode now takes ib_vco, in place of the deck's stand-in. The bench first runs one point of the loaded oscillator deck (`benches/vco_loaded.sp`, band 32, preset to mid-rail) and holds the tank at the mean of ta and tb over its measured periods. The characterisation does the same at the corner and at the other end of the temperature range, and reads its static phase error, charge gains and reset width on the same deck. The bench's static phase error, charge gain, linearity and reset width, and the characterisation's pump gain that the loop model uses, now come from the loaded deck. The DC pump currents still come from the pump alone with vctrl on a source, where the load on vctrl plays no part.

The bench also fits R, C1 and C2 at its own vctrl and prints them beside the top level's. For the fit the pfd is disabled, so that UP and DN stay low as between the pulses of lock, and a source holds vctrl at mid-window. The AC sweep and the fit are those that the characterisation runs on `benches/vctrl_impedance.sp`, and the top level's fit comes from that deck at the same vctrl. The largest difference of R, C1, C2, zero and upper pole is the row pump_filter_match, at most 10 % at every corner. The loop bench's settling deck makes the same comparison through the same code.

## What failed

The deck's vctrl carried the filter and the pump alone, while the pll's vctrl also carries the varactor wells behind the vco's tuning RC and the vwin gates. Fitted at mid-window by the bench's new fit, with the deck of commit 66cf257 (schematic, each corner run alone with `MERCER_CORNER` and one worker):

| Corner | Top level C2, pole | pfdcp deck as it was, C2, pole | Largest difference |
|---|---|---|---|
| tt | 1.004 pF, 4.75 MHz | 0.707 pF, 6.54 MHz | 37.8 % |
| ss_hot | 1.044 pF, 3.94 MHz | 0.739 pF, 5.40 MHz | 37.2 % |
| ff_cold | 0.961 pF, 5.83 MHz | 0.661 pF, 8.19 MHz | 40.4 % |

R and C1 agreed within 0.5 %. With the tuning port and vwin the bench reads 4.84 % at tt, 2.33 % at ss_hot and 7.17 % at ff_cold (C2 1.053, 1.069 and 1.030 pF). The loaded deck reads more C2 than the top level's deck, most at ff_cold, because the top level's deck holds the tank still at its operating point (0.957 V at ss_hot) while the pump deck holds it at the running common mode (1.136, 1.084 and 1.195 V), as the settling deck does.

## A held tank against a running one

A running tank in the pump deck holds every transient to steps of about 3 ps, a hundredth of its period. At ss_hot a 107 ns transient with the running tank took about 450 CPU-seconds, and the same transient with the held tank under 45. We therefore compared the two on what the bench reads, at ss_hot, schematic, in scratch copies of the decks that are not kept.

The first comparison is the charge that the vco's tuning port takes from vctrl. The circuit of `benches/vco_loaded.sp` (band 12, the band at 3.2 GHz, tank loaded by cml_div2, the converters and the spine as in the pll) had its filter replaced by a source on vctrl, which stepped 20 mV up at 60 ns and back at 90 ns, each step in 4 ns. The charge of a step is the source's current integrated over the 30 ns after it, less the drift current of the 20 ns before the first step, and the table gives the mean of the up and down steps over 20 mV. The running tank started from the operating point's common mode with its tail at the running level, as the loaded deck starts it. The held decks had ta and tb on sources.

| vctrl | Running tank | Held at the running common mode, 1.075 V | Held at the operating point, 0.957 V |
|---|---|---|---|
| 0.455 V | 0.467 pF | 0.480 pF | 0.434 pF |
| 0.655 V | 0.379 pF | 0.388 pF | 0.340 pF |
| 0.855 V | 0.365 pF | 0.314 pF | 0.293 pF |
| 1.055 V | 0.329 pF | 0.279 pF | 0.267 pF |
| 1.255 V | 0.267 pF | 0.259 pF | 0.252 pF |

The up and down steps of the running tank differ by up to 0.06 pF (0.655 V), and those of a held tank by under 0.1 fF. Held at the running common mode, the port is within 0.05 pF of the running tank's everywhere, against 0.07 pF at the operating point, so the bench holds the tank at the running common mode. Across the bands the running common mode moves from 1.065 V (band 0) to 1.091 V (band 63) at ss_hot, which moves the port by a few fF, so the bench reads it on band 32 at every corner.

The second comparison is the pump's own figures. The pfdcp deck at the loop's codes, once with the held tank (1.075 V at 0.855 V, 1.084 V at 1.255 V) and once with the coil, a running tank and the loads of the pll's tank in place of the held tank and the stand-in bias diodes, read the pump's charge 10 ps either side of a zero from the meter's current over cycles 9 and 10. The running tank's transients took a 3.1 ps maximum step.

| Point | Deck | Mean vctrl | Charge gain | Zero (source skew) |
|---|---|---|---|---|
| 0.855 V | held | 0.852 V | 310.1 uA | +18.18 ps |
| 0.855 V | running | 0.858 V | 309.5 uA | +17.70 ps |
| 1.255 V | held | 1.255 V | 274.6 uA | +2.73 ps |
| 1.255 V | running | 1.258 V | 271.6 uA | +2.03 ps |

On the held deck's own slope of the zero against vctrl, the few millivolts between the decks' mean vctrl are worth +0.1 ps at 0.855 V and -0.2 ps at 1.255 V, so the running tank reads its zero about 0.55 ps earlier and its gain 0.2 to 1.1 % lower. That is the accuracy of the held tank, and it is stated in the deck. Read over cycles 4 and 5, as the bench reads its gain, the running tank's zero at 0.855 V came out 2.2 ps earlier than the held tank's, because the tank was still settling and vctrl fell by about 2.5 mV a cycle more than in the held deck. A comparison with a running tank must start its reading after the tank has settled.

## The filter's voltages miss the port's charge

The linearity read the charge of each skew from C1 and C2 at their nominal values. The port's wells hold charge on vctrl that this sum does not count, so on the loaded deck (ss_hot, a bench run with the common mode written into the deck as 1.075 V) the near gain read 179.4 and 180.0 uA where the deck as it was read 219.5 and 219.8 uA. The pump's output current integrated over the same cycles reads 284.6 and 289.2 uA. The linearity now integrates the meter's current, as the charge gain already did. Its ratio moved as below (ss_hot, below and above the zero).

| Deck, charge read from | charge_gain_ratio |
|---|---|
| as it was, C1 and C2 | 1.117, 1.140 |
| loaded (1.075 V), C1 and C2 | 1.112, 1.121 |
| loaded (1.084 V), meter | 1.109, 1.148 |

The search still reads the charge from C1 and C2. At its zero the net charge of a cycle is nil and vctrl repeats, so the port's charge does not move the zero, and the search's stop, a charge worth under 0.1 ps at 300 uA, reads a little later than before.

## Results

Each column is `signoff sim signoff/mercer_quad.toml pfdcp --corner C --samples 0 -j 1` with MERCER_JOBS=2, schematic, before at commit 66cf257 and after on the loaded deck, on a machine shared with other benches.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| signed error, window low end (ps) | +0.24 | +0.18 | -2.86 | -2.84 | +0.06 | -0.19 |
| at vdd/2 - 0.2 V (ps) | +7.96 | +8.30 | +10.08 | +10.45 | +9.35 | +9.61 |
| at vdd/2 (ps) | +15.14 | +15.20 | +18.20 | +18.29 | +17.33 | +17.25 |
| at vdd/2 + 0.2 V (ps) | +12.19 | +12.37 | +13.33 | +13.71 | +17.01 | +16.97 |
| window high end (ps) | +0.22 | +1.33 | +1.06 | +2.71 | +6.06 | +6.65 |
| phase_error_ps, worst | 15.143 | 15.197 | 18.201 | 18.294 | 17.332 | 17.247 |
| phase_error_span_ps | 14.924 | 15.021 | 21.060 | 21.133 | 17.273 | 17.434 |
| charge_gain, low end to high end | 0.711, 0.804, 0.859, 0.872, 0.809 | 0.709, 0.803, 0.863, 0.871, 0.807 | 0.653, 0.839, 0.927, 0.918, 0.790 | 0.662, 0.847, 0.926, 0.905, 0.787 | 0.749, 0.772, 0.765, 0.818, 0.797 | 0.748, 0.759, 0.775, 0.821, 0.807 |
| charge_gain_ratio, before from C1 and C2, after from the meter | 1.137, 1.165 | 1.133, 1.158 | 1.117, 1.140 | 1.109, 1.148 | 1.148, 1.191 | 1.132, 1.195 |
| charge_gain_ua (near), the same | 276.9, 279.4 | 315.2, 317.7 | 219.5, 219.8 | 284.6, 289.2 | 338.9, 350.5 | 334.5, 351.3 |
| reset_width_ps | 211.67 | 211.67 | 272.88 | 272.89 | 165.49 | 165.49 |
| tank_common_v | | 1.136 | | 1.084 | | 1.195 |
| filter_difference_pct | | 4.84 | | 2.33 | | 7.17 |
| wall, CPU (s) | 82, 125 | 145, 205 | 81, 120 | 132, 198 | 105, 162 | 183, 265 |

up_ua, dn_ua and pfd_cp_power_mw did not move. The static phase error moved by under 0.4 ps inside the window and by +0.6 to +1.7 ps at its high end. The span at ss_hot grew from 21.06 to 21.13 ps against the specification's 25 ps. The charge gains moved by at most 0.013. Two loaded runs at ss_hot whose common modes differed by 9 mV (1.075 and 1.084 V) read 0.832 and 0.847 at 0.655 V, so a gain read from two transients repeats to about 0.015, the size of these moves. The bench takes 80 to 100 CPU-seconds more a corner, for the tank point, the two AC fits and the vco in every transient.

## Mismatch samples

The kit draws each device's mismatch when the netlist is expanded, in the order of the instances. The loaded deck no longer has the stand-in diode on ib_vco ahead of the clock drivers, the pfd and the pump, so from there on every device of a sample draws other values than before, and the ten samples of the loaded deck are other devices. To see what the load alone does under mismatch, we also ran the deck of commit 66cf257 with the vco (tank held at 1.084 V), its bank code and vwin added after lock_win and the stand-in diode kept, so that every device before them draws what it drew before. The stand-in and the vco's own diode then share ib_vco. Each run is `signoff sim signoff/mercer_quad.toml pfdcp --corner ss_hot --samples 10 -j 2` with MERCER_JOBS=1, schematic.

| Sample | As it was, 0.455 to 1.255 V (ps) | Same devices, loads added (ps) | Loaded deck, new draw (ps) |
|---|---|---|---|
| 1 | -16.42, +4.10, +13.06, +6.33, -6.55 | -16.25, +4.48, +13.11, +6.64, -5.01 | +17.37, +25.72, +29.23, +25.45, +14.11 |
| 2 | -2.42, +8.15, +18.51, +15.02, +3.56 | -2.20, +8.69, +18.69, +15.45, +5.37 | -18.74, -5.21, +5.59, +1.21, -11.09 |
| 3 | -13.45, +1.46, +11.06, +7.08, -5.18 | -13.04, +2.04, +11.26, +7.57, -3.34 | -12.32, +5.98, +14.16, +7.31, -3.16 |
| 4 | -12.90, +7.97, +16.02, +12.82, +5.01 | -12.73, +8.34, +16.13, +13.07, +6.44 | -3.89, +10.29, +15.47, +6.82, -8.16 |
| 5 | +6.56, +22.12, +29.80, +25.85, +14.56 | +6.24, +22.23, +29.69, +25.93, +15.84 | -12.83, -1.16, +12.07, +9.07, -0.44 |
| 6 | -11.14, +4.22, +16.15, +8.78, -9.98 | -11.03, +4.61, +16.27, +9.19, -8.10 | +14.40, +29.81, +36.07, +30.60, +21.36 |
| 7 | +0.10, +16.20, +18.09, +10.58, -1.21 | -0.41, +16.23, +17.96, +10.66, -0.09 | -0.61, +10.89, +18.99, +16.12, +7.36 |
| 8 | +2.18, +9.60, +17.91, +14.25, +3.37 | +2.26, +10.05, +18.03, +14.62, +5.03 | -8.90, +6.62, +12.93, +7.42, -1.54 |
| 9 | -25.35, -7.60, +10.73, +7.71, -9.43 | -24.96, -7.04, +10.88, +8.16, -7.67 | +24.40, +35.01, +30.91, +22.35, +9.99 |
| 10 | -22.85, -2.50, +11.43, +5.25, -12.47 | -22.26, -1.84, +11.64, +5.83, -10.42 | +26.92, +34.62, +41.70, +38.64, +28.29 |
| worst, sigma | 29.80 ps (sample 5), 6.90 ps | 29.69 ps (sample 5), 6.87 ps | 41.70 ps (sample 10), 11.2 ps |
| wall, CPU | 7.0 min, 13.2 min | 9.3 min, 17.8 min | 12.9 min, 24.6 min |

On the same devices the load moves each error by at most 2.05 ps, most at the window's high end as on nominal devices, and the worst of the run by -0.11 ps. The loaded deck's own draw reads 41.70 ps at worst, against the specification's 50 ps, and both mismatch rows judge it. The jump from 29.80 ps is the new draw and not the load: ten samples give the worst of a spread whose sigma is 7 to 11 ps. The per-sample tank common mode of the loaded deck read 1.078 to 1.089 V.

## The loop model

The characterisation's pump gain, the table that the loop model reads, moved as below (`signoff sim signoff/mercer_quad.toml model --corner ss_hot --samples 0 -j 1` with MERCER_JOBS=2, schematic with the drawn cells' extraction, before at commit 66cf257 and after on the loaded deck). The tank was held at 1.084 V at 100 C and at 0.992 V at -20 C.

| vctrl | 0.455 V | 0.655 V | 0.745 V | 0.773 V | 0.855 V | 0.907 V | 0.917 V | 0.959 V | 1.055 V | 1.255 V |
|---|---|---|---|---|---|---|---|---|---|---|
| pump_gain before | 0.654 | 0.839 | 0.862 | 0.873 | 0.928 | 0.942 | 0.946 | 0.949 | 0.918 | 0.790 |
| pump_gain after | 0.662 | 0.847 | 0.865 | 0.877 | 0.927 | 0.947 | 0.937 | 0.936 | 0.905 | 0.787 |
| at -20 C before | 0.599 | 0.844 | | | 0.941 | | | | 0.893 | 0.723 |
| at -20 C after | 0.613 | 0.831 | | | 0.945 | | | | 0.899 | 0.733 |

| Figure | Before | After |
|---|---|---|
| loop_bandwidth, lowest (MHz) | 2.4263 | 2.4177 |
| peaking, highest (dB) | 2.2279 | 2.2346 |
| crossed_bandwidth, lowest (MHz) | 2.1321 | 2.1580 |
| crossed_peaking, highest (dB) | 2.1616 | 2.1483 |
| kvco_lock, highest (MHz/V) | 71.8775 | 71.8775 |
| jitter estimate from .noise and the impulse sensitivity (ps) | 0.6830 | 0.6807 |
| static_phase_error_ps, mid-window | 18.201 | 18.294 |
| characterisation, wall and CPU (s) | 279, 514 | 386, 670 |
| bench, wall and CPU (s) | 358, 614 | 496, 808 |

Every row of the model bench holds at ss_hot as before. The band curves and kvco_lock do not depend on the pump deck and did not move.

The tt samples of the loaded deck (same command at tt, 8.9 min wall and 16.8 CPU-minutes) read 34.12 ps at worst (sample 10, sigma 9.33 ps over the fifty values), where the deck as it was read 26.92 ps (sample 5) in the sign-off run of commit 6890423. Those samples are also other devices than before.
