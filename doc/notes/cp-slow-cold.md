# Pump at the slow and cold crossing

## What failed

With the charge gain measured across the window, the model bench's crossed figures at ss_hot take the gain at -20 C point by point. At the window's high end (band 12, 1.255 V) the gain there was 0.326 of the DC current, and the sampled loop read 1.04 MHz and 2.97 dB against the 2 MHz and 2.5 dB of the crossed rows (`signoff sim signoff/mercer_quad.toml model --corner ss_hot`, commit a21b560, schematic, MERCER_JOBS=3, 7 min 40 s wall, 15.1 CPU-minutes). The pfdcp bench at the same crossing (`--corner ss_hot --at temp=-20`) read a static phase error above 50 ps at the window's top.

| Cells | 0.455 V | 0.655 V | 0.855 V | 1.055 V | 1.255 V |
|---|---|---|---|---|---|
| as landed, signed error | +36.3 ps | +69.8 ps | +23.2 ps | +25.3 ps | +87.6 ps |
| as landed, charge gain | 0.566 | 0.371 | 0.946 | 0.785 | 0.233 |
| commit 88fdc37, signed error | +14.1 ps | +31.5 ps | +16.5 ps | +20.8 ps | +56.0 ps |
| commit 88fdc37, charge gain | 0.726 | 0.455 | 0.889 | 0.797 | 0.319 |

The cells as landed were run with the bench of commit 88fdc37, so both rows are measured the same way. The crossed rows passed before only because the gain was read at mid-rail, where it is 0.9 at this crossing.

## Cause

Each steering switch was a transmission gate. For UP the current flows from pd to vctrl, so the pmos half has its source on pd and the nmos half has its source on vctrl. For DN it flows from vctrl to nd, so the nmos half has its source on nd and the pmos half on vctrl. With ss transistors at -20 C the two thresholds add up to more than the 1.71 V supply, and at each end of the window one switch conducts through its vctrl-side half alone, near saturation.

- At 1.255 V the DN nmos half sees about 0.85 V of gate drive from an nd near 0.86 V, under its threshold with the body effect, so the pmos half carries DN with 0.37 V across it (the drop of the dummy gate). Its current is set by its gate-source voltage, which is vctrl itself.
- At 0.655 V the UP pmos half has no drive at the pd that the nmos half leaves, so the nmos half carries UP and its current is set by 1.71 V less vctrl.

A half that saturates with its source on vctrl turns every step of vctrl into a current change that only its drain node can absorb. That node (nd or pd, about 0.1 pF of cascode drains and switch junctions) then moves several times as far as vctrl. The lead of each pulse steps vctrl by its charge over the fast capacitance there, so during the overlap the far node moves with it and takes its charge from vctrl. After the pulse the node settles against vx through the dummy switch, and that charge is lost from the lead.

We found this in single transients of the pfdcp deck at 1.255 V, ss and -20 C, with a 0 V source at each terminal of each switch (probe decks outside the project, cells of commit db76149, the bench's two gain transients 10 ps either side of the zero). Between the two transients vctrl stood 11 mV apart during the pulse, and nd rose 81 mV during the later one's DN pulse against 50 mV during the earlier one's. DN took 2.25 fC more per cycle from vctrl in the later transient, although its pulse only moved, and UP gave 4.49 fC more where 20 ps of 333 uA carries 6.7 fC. The net difference was 2.17 fC, a gain of 108 uA (0.326). At 0.655 V pd moved 37 mV further for 12 mV of vctrl in the same way. At 0.855 V UP's pmos half carries UP with its source on pd, pd moved 8 mV for 27 mV of vctrl, and the gain was 0.889. This is why the gain did not fall smoothly with the switch drop.

The other candidates did not carry the loss. The replica amplifier and the dummy-node buffer do not slew in the pulse (vrep and pgate held within 1 mV through it). The reset width is 269 to 271 ps at this crossing in every run below, with and without the fix, and the edges' drive was not changed. The current sources stay in saturation while they are steered to vx, and the pump's DC output conductance with vctrl held stays under 20 uS from 0.45 to 1.3 V, because the replica loop trims it, so the loss is only seen while vctrl moves within a pulse.

## Attempts

Each bench figure is `MERCER_JOBS=1 signoff sim signoff/mercer_quad.toml pfdcp --corner ss_hot --at temp=-20 --samples 0 -j 1` (schematic with wire estimates, one core), the charge gain over the mean DC current around each point's own zero. The single points are the probe deck (the bench's search and gain transients at one point, the DC current from the bench's own pump deck).

| Attempt | Change | Charge gain, ss and -20 C, 0.455 to 1.255 V | Static error, span | Other corners |
|---|---|---|---|---|
| 1 (commit d106236) | vctrl-side halves removed from the steering, dummy and replica switches | 0.874, 0.924, 0.942, 0.900, 0.744 | 29.1 ps, 14.3 ps | ss_hot 0.872, 0.980, 0.989, 0.937, 0.764, over the 0.95 of the pump_charge_gain row |
| 2 (probe only) | vctrl-side halves at a quarter of the width | 0.675 at 1.255 V | | 0.951 at 0.855 V at ss_hot |
| 3 (commit 3f88a6c) | vctrl-side halves at 0.4 of the width | 0.668, 0.793, 0.912, 0.856, 0.621 | 33.4 ps, 18.4 ps | see the result |

Attempt 1 ran in 8 min 24 s wall and 8.0 CPU-minutes at the crossing, and in 23 min 17 s and 22.9 CPU-minutes at the three corners. At 1.255 V and -20 C nd then held 0.698 V in both gain transients while vctrl stood 22 mV apart. The pump then delivers almost all of its charge in the window's middle, and at ss_hot (high capacitors, so the smallest vctrl steps) it reads 0.98 and 0.99 of its DC current. The loop is sized for 0.70 at icp code 4, and the row holds the gain under 0.95 for the loop-gain range. Attempt 2 read 0.951 at ss_hot and 0.855 V, too close to the limit. Attempt 3 keeps a narrow vctrl-side half, so each switch's node still follows vctrl a little and the gain in the middle stays under 0.95 when hot, while at the cold ends the wide half carries most of the current. It ran in 7 min 6 s wall and 6.5 CPU-minutes at the crossing.

## Result

With attempt 3 (commit 3f88a6c) every pump row is met at the three corners and at the crossing. The figures are the pfdcp bench's (`MERCER_JOBS=1 signoff sim signoff/mercer_quad.toml pfdcp --corner tt,ss_hot,ff_cold --samples 0 -j 1`, 21 min 53 s wall and 21.5 CPU-minutes, and the crossing's run above), schematic with wire estimates, from the window's low end to its high end.

| Corner | Charge gain | Signed error | Span | pfd and cp power |
|---|---|---|---|---|
| tt | 0.746, 0.794, 0.847, 0.890, 0.765 | -3.0, +5.1, +13.6, +14.0, +8.7 ps | 16.9 ps | 1.40 mW |
| ss_hot | 0.683, 0.826, 0.920, 0.896, 0.701 | -6.5, +7.0, +16.8, +16.6, +14.4 ps | 23.3 ps | 1.19 mW |
| ff_cold | 0.793, 0.711, 0.748, 0.812, 0.742 | -2.1, +5.3, +14.6, +17.9, +12.1 ps | 20.0 ps | 1.71 mW |
| ss_hot at -20 C | 0.668, 0.793, 0.912, 0.856, 0.621 | +15.0, +19.2, +17.0, +20.7, +33.4 ps | 18.4 ps | 1.14 mW |

Against commit a21b560 the gain rises from 0.617 to 0.824 over the three corners to 0.683 to 0.920, and at the crossing from 0.319 to 0.621 at its lowest. pump_linearity reads 1.108 to 1.207. The span at ss_hot rose from 21.1 to 23.3 ps, which leaves 1.7 ps to the row. The reset width (212, 273 and 165 ps) and the power are as before.

Under mismatch (`MERCER_JOBS=1 signoff sim signoff/mercer_quad.toml pfdcp --corner ss_hot,tt --samples 10 -j 1`, the devices of commit 3f88a6c) the ten samples at ss_hot read 26.6 ps at worst (sample 5 at 0.855 V), with a standard deviation of 12.6 ps over the fifty values, so static_phase_error_mismatch_slow keeps more than 10 ps of margin. The cell's devices changed, so these samples draw other values than those of the note on the static phase error under mismatch at ss_hot. The same run was stopped at tt after five of its ten samples, which read 24.3 ps at worst (sample 5 at 0.9 V), so static_phase_error_mismatch has not been run in full on the mended pump.

The model bench at ss_hot on commit 3f88a6c (`MERCER_JOBS=1 signoff sim signoff/mercer_quad.toml model --corner ss_hot --samples 0 -j 1`, model on schematic parameters, 21 min 25 s wall and 21.4 CPU-minutes) meets crossed_peaking at 2.06 dB, and crossed_bandwidth still misses at 1.90 MHz. The lowest point is band 11 at the window's high end with the filter and pump characterised at -20 C, where the model reads a charge gain of 0.639 and Kvco 32.2 MHz/V, 0.46 of its mid-rail value. At the corner's own temperature the same point reads 2.15 MHz with a gain of 0.701. The loop's bandwidth (2.15 to 5.23 MHz) and peaking (2.20 dB at most, 1.94 dB before) stay met.

The crossed bandwidth follows the gain there closely (1.04 MHz at 0.326, 1.90 MHz at 0.639), so it needs a gain near 0.68 at this point. Attempt 1 gives 0.744 there, but it moves ss_hot's window middle over the 0.95 of the pump_charge_gain row. Both might be met by narrowing the two vctrl-side halves apart, the DN pfet (which sets the high end when cold) further than the UP nfet. That has not been tried. The low Kvco at the window's high end is the oscillator's, as the note on the charge gain across the tuning window describes.

## Status

Mended for the pump's own rows at the three corners and at the crossing. crossed_peaking is met and left signoff/pending. crossed_bandwidth stays there at 1.90 MHz, its best figure with every pump row met. The model bench at tt and ff_cold and the loop bench have not been run on the mended pump. `make crossings` on commit 8318733 repeated the crossing's figures above, and the pump there still misses static_phase_span with ss transistors and low passives, as the note on the static phase error at the crossings describes.

The pump of the third attempt in the note on the static phase error at the crossings (commit 6890423) raises the charge gain at slow and cold and 1.255 V from 0.621 to 0.702 (pfdcp bench through signoff sim at ss_hot and -20 C, schematic, on the cell of commit a171aeb), and crossed_bandwidth at ss_hot reads 2.132 MHz in the .ci/run of that commit, so the row is met and has left signoff/pending.
