# Charge gain across the tuning window

## What failed

The pump's charge gain near lock (net charge per second of skew over the mean DC current of UP and DN) was measured at mid-rail only and used across the window. Measured at five points of each window, 10 ps either side of the mid-rail zero, it moved by up to 0.1 between neighbouring points and fell to 0.54 at the top of the window at ss_hot, where the model used 0.76.

## Measurement or circuit

We measured each point of the ss_hot window around its own zero, found first by the pfdcp search at that point, with the cells as landed (pfdcp deck through `mercer.bench.pfdcp`, schematic, icp 4, rsel 4). The charge is the pump's output current integrated over whole cycles.

| vctrl | own zero | +-5 ps | +-10 ps | +-20 ps | below only | above only | cycles 2 to 5 | cycles 4 and 5 |
|---|---|---|---|---|---|---|---|---|
| 0.455 V | +6.4 ps | 0.631 | 0.631 | 0.624 | 0.626 | 0.635 | 0.640 | 0.650 |
| 0.655 V | +0.8 ps | 0.667 | 0.662 | 0.667 | 0.670 | 0.654 | 0.672 | 0.682 |
| 0.855 V | +14.5 ps | 0.766 | 0.757 | 0.746 | 0.770 | 0.744 | 0.772 | 0.787 |
| 1.055 V | +17.8 ps | 0.684 | 0.700 | 0.699 | 0.727 | 0.674 | 0.721 | 0.741 |
| 1.255 V | +21.1 ps | 0.532 | 0.523 | 0.526 | 0.532 | 0.515 | 0.549 | 0.575 |

Unless a column says otherwise, the charge is read over cycles 2 and 3. The skew spacing moves a point by under 0.02, and the two sides of a zero differ by up to 0.05. Later cycles read 2 to 10 % higher, and a run of eight cycles at 0.855 V kept rising to 0.81 in its seventh. The time step is not the cause either: with the final cells at 0.855 V and ss_hot, the gain read 270.21 uA with the bench's 100 ps maximum step and 270.35 uA with 10 ps (commit a21b560). The scatter between neighbouring points (0.66, 0.76, 0.70) is therefore in the circuit, and the measurement adds a few percent that depend on the cycles read. The bench reads the gain over cycles 4 and 5, after three warm cycles. With the final cells (commit a21b560) the five points at ss_hot read 0.636 to 0.783 over cycles 2 and 3, 0.666 to 0.824 over cycles 4 and 5, and 0.678 to 0.840 over cycles 6 and 7, so the later reading is within about 2 % of the one after it, and each gain transient stays short.

## Where the charge goes

Single transients of the same deck at 0.855 V and ss_hot, 10 ps either side of the zero, separated the terms (gain over cycle 3, then cycle 7).

| Deck | Gain |
|---|---|
| as landed | 0.76, 0.81 |
| vctrl held by a source in place of the filter | 1.12 (0.98 at 1.255 V) |
| 0.5 pF more on vctrl | 0.87, 0.90 |
| buffer inputs on a 10 us RC of vctrl, so vx does not follow vctrl | 0.45, 0.41 |
| replica amplifier inputs on the same RC | 0.71, 0.74 |
| vx capacitor 5 pF in place of 0.8 pF | 0.64, 0.72 |

The RC and the held vctrl are test decks only. The charge is lost through vctrl's own movement. Each pulse lead steps vctrl by its charge over the fast capacitance there (C2 and the pump's output, about 0.6 pF in the deck), and the cascode drain node of the side that is on (pd or nd, with its switch, about 0.14 pF from the two decks with and without the added 0.5 pF) follows vctrl. When the pulse ends, that node returns to vx, and between pulses both currents run into vx, so the charge it took from vctrl is settled against vx. The further vx lags vctrl's new level, the more is lost, which is why a slow vx (large capacitor, inputs on an RC) costs gain and a stiffer vctrl recovers it. The buffer's gm is lowest at the window's ends, where one input pair works alone, and so is the gain.

The pfdcp deck loads vctrl with the filter alone, while the top level adds the varactor wells behind the oscillator's tuning resistor and the vwin gates. The loop may therefore see a slightly higher gain than the bench measures.

## Changes tried on the pump

Each row is the pfdcp bench's search and gain at the five points of the ss_hot window (schematic, gain over cycles 6 and 7), from the cells with the replica switch at a fifth of the main switch.

| Pump | 0.455 V | 0.655 V | 0.855 V | 1.055 V | 1.255 V | Span of the static error | pfd and cp power |
|---|---|---|---|---|---|---|---|
| replica switch a fifth | 0.632 | 0.679 | 0.755 | 0.701 | 0.525 | 21.9 ps | 1.055 mW |
| steering switches twice as wide | 0.612 | 0.720 | 0.679 | 0.598 | 0.591 | 29.5 ps | 1.086 mW |
| reset 20 ps longer (15 fF on rst) | 0.542 | 0.582 | 0.650 | 0.601 | 0.423 | 23.8 ps | 1.060 mW |
| switches between the units and two cascodes, out and dummy | 0.822 | 0.769 | 0.746 | 0.749 | 0.609 | 28.1 ps, all near -70 ps | 1.058 mW |
| vx capacitor 0.2 pF | 0.724 | 0.728 | 0.812 | 0.751 | 0.565 | 23.5 ps | 1.055 mW |
| vx capacitor removed | 0.765 | 0.739 | 0.817 | 0.694 | 0.507 | 27.1 ps | 1.055 mW |
| buffer at twice the current and width | 0.720 | 0.726 | 0.826 | 0.815 | 0.661 | 17.3 ps | 1.175 mW |
| buffer twice, vx capacitor 0.2 pF | 0.737 | 0.746 | 0.830 | 0.802 | 0.659 | 18.1 ps | 1.175 mW |

The rows of the wider switches, the longer reset and the switches at the cascode sources were run before the buffer and capacitor rows, with the gain over cycles 2 and 3. Switching at the cascode sources removes the node that rides on vctrl, but each pfet switch at the sources turns on late and off early against its nfet counterpart, which left every point about 70 ps off, and the gain at mid-rail did not rise.

## Fix

- The replica switch is a fifth of the main switch, as icp code 4 carries five units.
- The dummy-node buffer runs at 50 uA a pair with twice the widths (same finger widths), and vx keeps 0.2 pF.
- The replica amplifier folds both sides of both input pairs into pgate, so vrep meets vctrl at both ends of the window. This is the third attempt of the note on the static phase error under mismatch at ss_hot. It moved the gain at the window's ends (0.678 and 0.703 at ss_hot over cycles 6 and 7, against 0.737 and 0.659).

| Corner | vdd/2 - 0.4 V | - 0.2 V | vdd/2 | + 0.2 V | + 0.4 V |
|---|---|---|---|---|---|
| tt | 0.725 | 0.717 | 0.745 | 0.791 | 0.723 |
| ss_hot | 0.666 | 0.721 | 0.824 | 0.811 | 0.672 |
| ff_cold | 0.724 | 0.718 | 0.617 | 0.720 | 0.690 |

The figures are the pfdcp bench's charge_gain at commit a21b560 (`signoff sim signoff/mercer_quad.toml pfdcp --corner tt,ss_hot,ff_cold --samples 0 -j 3`, MERCER_JOBS=1, schematic with wire estimates, 3 min 13 s wall and 8.2 CPU-minutes), each point around its own zero over cycles 4 and 5, over the mean DC current of UP and DN at that point. Across the three corners the gain now holds between 0.62 and 0.82 of the DC current, against 0.53 to 0.76 as landed. The pfd and cp take 1.41, 1.20 and 1.72 mW at tt, ss_hot and ff_cold, against 1.25, 1.06 and 1.54 mW as landed, most of it in the doubled buffer. At ff_cold the gain dips at mid-rail (0.617 against 0.72 at the points either side), as it did as landed (0.553). The dummy node holds within 3.3 mV of vctrl between pulses at 0.745 and 0.945 V there, and its excursions through a cycle are alike at both points, so the dip is not in vx. It was not traced further.

The gain is still below one and still lowest at the window's ends. The model takes the measured gain as a table against vctrl (pump_gain and pump_gain_vctrl in the parameters), measured at the window's five points and at every lock point of the bands in use, so each loop figure uses the gain measured at its own point. The project row pump_charge_gain holds the pfdcp figure at every corner between 0.53 and 0.95. The loop is sized for a gain of 0.70 (icp 4, rsel 4), the loop-gain range of x0.62 to x1.6 gives 2 to 6 MHz and under 2.5 dB, and after Kvco's x0.82 to x1.18 across the window it leaves x0.76 to x1.36 of 0.70 for the charge gain.

## Loop figures

The model bench takes the table at each of its points (`signoff sim signoff/mercer_quad.toml model --corner CORNER`, MERCER_JOBS=3, commit a21b560, model on schematic parameters). It reads the oscillator as it stands, whose Kvco at ss_hot falls to 32.1 MHz/V at the window's high end against 66.5 MHz/V at mid-rail.

| Corner | Charge gain at the points | Bandwidth | Peaking, highest | Crossed bandwidth | Crossed peaking, highest | Wall, CPU |
|---|---|---|---|---|---|---|
| ss_hot | 0.666 to 0.874 | 2.07 to 4.71 MHz | 1.92 dB | 1.04 to 4.68 MHz | 2.97 dB | 7 min 40 s, 15.1 min |
| ff_cold | 0.617 to 0.724 | 3.18 to 3.99 MHz | 2.06 dB | 3.47 to 4.79 MHz | 1.84 dB | 8 min 48 s, 17.3 min |

The lowest bandwidth at ss_hot is band 12 at the window's high end (charge gain 0.672, Kvco 32.1 MHz/V), inside the 2 to 6 MHz row but under the 2.3 MHz that leaves room for temperature. The crossed figures at ss_hot miss at the same point, as the note on the pump at the slow and cold crossing describes. The reset codes were not moved, because the point that limits the bandwidth is set by Kvco there.
