# LOOP code pairs judged on gains measured at their own codes

## What failed

The loop-code table judged every pair of LOOP codes with the charge gain measured at icp 4, scaled by (icp + 1) / 5, and with the filter fitted at the 100 MHz lock point. On that basis the register description supported six pairs: icp 3 with rsel 5, icp 4 with rsel 3 or 4, icp 5 with rsel 2 or 3, and icp 6 with rsel 2. We now judge each pair with the charge gain measured at its own icp code and the filter fitted at each point's own vctrl, at both temperature ends, and at every band's window points as well as the lock points. None of the six meets the loop rows at every corner, and no pair meets them with 5 % of margin.

| icp, rsel | tt | ss_hot | ff_cold |
|---|---|---|---|
| 4, 4 (reset) | 3.12 to 5.47 MHz, 1.97 dB | 1.95 to 5.20 MHz, 2.33 dB | 3.19 to 5.61 MHz, 2.09 dB |
| 3, 5 | 2.95 to 5.11 MHz, 2.06 dB | 1.84 to 4.82 MHz, 2.41 dB | 3.05 to 5.18 MHz, 2.00 dB |
| 4, 3 | 2.76 to 5.17 MHz, 1.90 dB | 1.72 to 4.91 MHz, 2.11 dB | 2.86 to 5.21 MHz, 2.35 dB |
| 5, 2 | 2.73 to 5.48 MHz, 2.17 dB | 1.72 to 5.26 MHz, 2.35 dB | 2.79 to 5.38 MHz, 2.65 dB |
| 5, 3 | 3.17 to 6.07 MHz, 1.83 dB | 1.97 to 5.63 MHz, 1.93 dB | 3.19 to 6.10 MHz, 2.21 dB |
| 6, 2 | 2.93 to 6.27 MHz, 2.15 dB | 1.93 to 5.89 MHz, 2.21 dB | 3.02 to 6.24 MHz, 2.52 dB |

Each cell gives the span of the sampled loop's bandwidth and its greatest peaking over every loop point of the model bench, at the corner's own temperature and at the other ends. The figures come from the model on the band curves of the model bench runs at tt, ss_hot and ff_cold on commit ac74e48 and on the codes bench runs of `make loop-codes` on commit 1de6d27 (runs/loop-codes.txt), all on the schematics.

The reset pair reads its least bandwidth, 1.95 MHz, at ss_hot on band 19 at the window's high end (1.255 V) with the pump and filter at -20 C, where Kvco is 29.0 MHz/V. Its greatest bandwidth, 5.61 MHz, is at ff_cold on band 37 at 1.016 V with the pump and filter at 100 C.

## Cause

Three things set the verdicts, and the scaling hid two of them.

- The charge gain does not follow the DC current. Where the pump is short of headroom, a larger current loses more of its charge gain. At ss_hot with the pump at -20 C, at the window's low end (0.455 V):

  | icp | DC current at vdd/2 | Charge gain measured | Scaled from icp 4 | Measured over scaled |
  |---|---|---|---|---|
  | 3 | 258 uA | 175.8 uA | 152.8 uA | 1.15 |
  | 4 | 322 uA | 191.0 uA | 191.0 uA | 1.00 |
  | 5 | 386 uA | 191.7 uA | 229.2 uA | 0.84 |
  | 6 | 451 uA | 170.0 uA | 267.4 uA | 0.64 |
  | 7 | 515 uA | 169.1 uA | 305.6 uA | 0.55 |

  At the window's middle every code stays within 5 % of its scaled gain, and at tt and ff_cold the low end falls to 0.70 and 0.80 of it at icp 7, with the pump at -20 C.
- The filter's R follows vctrl. The on-resistance of the resistor's bypass switches peaks where both halves of each switch are weak. At ss with the filter at -20 C, R at rsel 0 reads 18.1 and 18.9 kohm at the window's ends and 30.2 kohm at 0.955 V, and at rsel 4 39.0, 39.5 and 46.1 kohm. With all bypass switches open (rsel 7) it stays within 0.5 kohm. At tt at -20 C the peak is 19.7 against 16.4 kohm at rsel 0, and at ff_cold under 1 kohm. The fit at the lock point, which the model bench takes for every point, misses this by up to 16 % at rsel 4.
- At ss_hot Kvco at the window's high end is half its value at the low end on every band in use (29.0 against 60.9 MHz/V on band 19). Over the points and corners the reset pair's bandwidth spans 2.9 to 1, and the rows with 5 % of margin (2.1 to 5.7 MHz) leave 2.7 to 1. The pairs with a narrower span, at rsel 6 and 7, peak by 3.1 dB or more.

## Fix

The characterisation's charge gain takes an icp code, and a codes bench (`signoff sim signoff/mercer_quad.toml codes --corner CORNER`) measures the DC currents and the charge gain across the window at icp 3 to 7, at the corner's own temperature and at the other ends, as the characterisation does for the reset code. It also fits the filter at every rsel code across the window in 50 mV steps at each temperature. `make loop-codes` runs it at the three corners and builds the table from those runs and the model bench's folders. A pair whose icp code was not measured is not judged, and the table gives a verdict against the loop rows and against the same rows with 5 % of margin.

Icp 0 to 2 are left out to keep the bench short. On the model bench's parameters with icp 4's charge gain scaled to those codes, no such pair came inside the loop rows at every corner even with that gain raised by 1.6 times, which would take it above the DC current. This was a calculation on the model bench runs above, with the filter at the other temperature end scaled from its rsel 4 fit, and it is not a command of the project.

The codes bench's icp 4 figures reproduce the model bench's exactly (208.4 to 298.8 uA at ss_hot, for instance), so the code argument leaves the reset code's measurement unchanged.

## Result

No pair is supported, and the reset pair misses the loop rows. The register description, the C header, the logic document and the loop-code cases say so. A pair can be supported only once the spread of Kvco across the window is brought down or the loop gain follows it, and the pump keeps its charge gain at the window's low end when cold at the higher codes.

The codes bench took 1224 s at tt (three temperatures), 789 s at ss_hot and 931 s at ff_cold on two workers. `make loop-codes` took 49 min 22 s wall and 5833 s of CPU. The tree held edits to files that neither bench reads (README.md, doc/datasheet.rst.in, mercer/datasheet.py and its tests) while the ss_hot and ff_cold runs ran, so those runs name their commit "with local changes".

The codes bench runs above used the pump deck as it stands, with the filter and lock_win alone on vctrl. A deck with the oscillator's tuning port was tried and taken out again (note on the pump deck's tuning port). The model bench runs behind the table are those of commit ac74e48, before the oscillator's tail gate filter, which moved the band chosen at tt from 27 to 28; `make loop-codes` has not been run again since.
