# Loop figures at the window's ends of every band in use

## What fails

The model bench used to take the loop figures at the window's low end, middle and high end of one band only, the band that the search chooses at 100 MHz. vctrl can sit anywhere in the window on any band in use before a relock after drift, so the bench now takes every band in use at every reference at those three points, beside the lock points. The band curves are measured already, so this costs no simulation.

Model bench at each corner on commit ac74e48, schematic parameters (`signoff sim signoff/mercer_quad.toml model --corner CORNER --samples 0`, MERCER_JOBS=2), icp 4 and rsel 4:

| Corner | Bands in use | Kvco at the window's low end, middle, high end (MHz/V) | Bandwidth, own temperature | Crossed | Peaking, highest |
|---|---|---|---|---|---|
| tt | 19, 20, 27, 28, 36 | 51.3 to 57.0, 62.1 to 68.7, 39.9 to 45.9 | 3.19 to 5.23 MHz | 3.10 to 5.48 MHz | 1.94 dB |
| ss_hot | 4, 5, 11, 12, 18, 19 | 60.9 to 66.8, 61.8 to 68.2, 29.0 to 34.0 | 2.24 to 5.14 MHz | 1.967 to 5.02 MHz | 2.28 dB |
| ff_cold | 36, 37, 46, 47, 56 to 58 | 41.6 to 47.4, 54.8 to 61.4, 44.6 to 51.2 | 3.23 to 4.84 MHz | 3.63 to 5.61 MHz | 1.97 dB |

crossed_bandwidth reads 1.967 MHz on band 19 at 1.255 V (the window's high end at ss_hot, chosen at 97.5 MHz) with the filter and charge gain characterised at -20 C (R 39.76 kohm, C1 11.43 pF, C2 1.08 pF, 234.1 uA), where Kvco is 29.0 MHz/V. The one band that the bench judged before, band 11, reads 2.132 MHz there. The row is listed in signoff/pending.

## Cause

At ss_hot the varactors' accumulation step lies below the window's centre, so Kvco at the window's top is x0.48 of its low end's on every band in use. The other corners keep x0.78 or more. The note on the tuning gain at the window's ends gives the cause and three attempts with coupled varactor slices.

## Studies of the loop gain

We held the loop figures of these three runs against the 5 % margin that the loop must keep (2.1 to 5.7 MHz and at most 2.37 dB, own temperature and crossed) with the model's own `loop.figures`. Each band in use was taken at every 0.025 V of the window, not only at its three points, because a step of the loop gain inside the window puts its worst points between them. The charge gain at other icp codes is icp 4's scaled by (icp + 1) / 5, because no other code was measured in these runs, so every figure below is an estimate. The script that swept the grid is not in the repository.

1. Loop constants alone. No icp and rsel pair, and no scale of R (x0.9 to x1.1), of the pump current (x0.9 to x1.2) or of C2 (down to 0.3 pF less) meets the margin at all three corners. The union of the corners spans x2.9 in bandwidth (1.97 MHz at ss_hot's window top, crossed, to 5.68 MHz at ff_cold's upper middle with the filter and gain of 100 C), where the margin leaves x2.71. The best setting for the rows alone, R x1.025 with 0.1 pF less C2, reads 2.011 to 5.922 MHz and 2.09 dB, which leaves half a percent at ss_hot.
2. An icp step of one code above a vctrl threshold fixed against vdd/2. The only setting that meets the margin is icp 3, rsel 5 with the step above vdd/2 + 0.32 V (2.186 to 5.660 MHz, 2.33 dB). At +0.30 V ff_cold reads 5.745 MHz, and at +0.35 V ss_hot reads 1.98 MHz. ss_hot needs the step below about 1.19 V, where its Kvco has already fallen, and ff_cold must not step below about 1.25 V, where its Kvco still peaks. That leaves a window of about 15 mV for a comparator whose ladder threshold alone moves 20 mV with the supply, so this was not built.

3. The same step at a threshold that follows the tank's running common mode (1.132, 1.072 and 1.199 V at tt, ss_hot and ff_cold, averaged over the last 2 ns of the vco bench's deck at each curve point). Kvco peaks about 0.23 V below the common mode at tt, 0.42 V at ss_hot and 0.18 V at ff_cold, so the common mode follows part of the varactor's own shift with temperature. icp 3, rsel 5 with the step above the common mode plus 0.06 to 0.10 V meets the margin at every corner (2.186 to 5.660 MHz and 2.33 dB at plus 0.06 V, 2.186 to 5.441 MHz at plus 0.10 V). That 40 mV window would need a common-mode sense on the tank, a third comparator, a debounced step in pll_ctrl and the charge gain measured at both codes, and was not built in this change.

## Decision

The cells are unchanged. The project rows loop_bandwidth_margin, peaking_margin, crossed_bandwidth_margin and crossed_peaking_margin hold the 5 % margin at every loop point. At icp 4 and rsel 4 only the crossed bandwidth misses it, at ss_hot's window top, and crossed_bandwidth and crossed_bandwidth_margin stand in signoff/pending with that figure. In the .ci/run of commit 4394b71, with the oscillator's tail gate filtered, the same point reads 1.971 MHz, the least bandwidth at the corner's own temperature 2.244 MHz and the greatest peaking 2.28 dB, both at ss_hot. The step of study 3, or varactors whose step is centred in the window at every corner, is the part still to be built.
