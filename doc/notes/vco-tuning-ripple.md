# Oscillator: ripple on the tuning node

## What failed

In the whole transistor loop (loop bench, schematic) vctrl carried a ripple at 6.4 GHz, twice the oscillator frequency, even in the pre-roll with the PFD held off. Measured as peak to peak about a straight-line trend over the last 10 ns of each waveform:

| Loop bench run | Ripple on vctrl (mV p-p) | Main line (GHz) |
|---|---|---|
| tt, pre-roll | 68 | 6.40 |
| tt, plain run | 78 | 6.40 |
| ss_hot, pre-roll | 52 | 6.40 |
| ff_cold, pre-roll | 81 | 6.40 |

The ripple reaches the pump's output node, where its switches and the replica amplifier see it.

## Cause

The varactors (xmva, xmvb) had their n-wells straight on the vctrl port. The gate-to-well charge of each varactor is a nonlinear function of its voltage, and the two gates swing in antiphase. On the shared well the odd-order parts of the two charges cancel and the even-order parts add, so the wells inject a current at twice the oscillator frequency. The tank common mode is not the source: in the tt ripple run below it carried 4.4 mV at 6.4 GHz while vctrl carried 41 mV. In the loop this current flows into the filter's C2 (0.38 pF, about 65 ohm at 6.4 GHz) and the pump output.

The vco bench feeds vctrl through 4 kohm with no C2, so at 6.4 GHz the wells see a different load in the bench than in the loop. Their ripple, and with it their average capacitance, then differs between the two.

## Ripple run

We confirmed the mechanism with a ripple run (`MERCER_CORNER=corner python3 -m mercer.bench.vco ripple CODE VCTRL`, schematic). It contains the vco, coil and bias cells, the cml_div2 load of the vco bench and the lf cell on vctrl with hold low and resistor code 3. No pump is placed. Both filter nodes are preset to VCTRL by .ic, and the run lasts 30 ns with a 3.1 ps maximum step. The ripple is taken over 20 to 30 ns, about a straight-line fit that removes the slow drift of vctrl after start-up.

| Ripple run (vctrl preset 0.85 V) | Band | Before (mV p-p) | After (mV p-p) | Main line (GHz) |
|---|---|---|---|---|
| tt | 27 | 86.8 | 3.9 | 6.40 |
| ff_cold | 46 | 98.5 | 5.8 | 6.40 |

At tt the 6.4 GHz line on vctrl fell from 41.5 mV to 1.7 mV in amplitude. After the change we also ran band 46 at ff_cold preset to 0.9455 V, the lock point of the loop bench, which gave 6.0 mV, and band 12 at ss_hot preset to 0.81 V, which gave 2.5 mV.

The ripple now sits on tune instead. In the tt run, with v(xvco.tune) also saved, it is 155 mV p-p there. The bench and the loop now give the wells the same ripple, because the port's load no longer matters at 6.4 GHz.

## Fix

The varactor wells now sit on an internal node (tune) fed from the vctrl port through a res_high_po resistor (xrtune, 0.35 by 2 um, about 3 kohm), with a local 0.1 pF cap_mim_m3_1 (xctune) from tune to vss. No DC current flows in xrtune, so tune equals vctrl at DC and the tuning curve keeps its gain. The cell's ports are unchanged.

The suppression at 6.4 GHz is set mostly by the RC pole, so the local capacitor is kept small and the resistor does the work. Without xctune the ripple on tune would be held down by the wells' own capacitance alone and would grow further.

An AC run of the vco cell at its operating point (band 27, source on vctrl, schematic) gives the pole from vctrl to tune and the capacitance that the port shows at 1 MHz:

| Corner | vctrl (V) | Pole (MHz) | Port capacitance (pF) | Phase at 2.4 MHz (degree) |
|---|---|---|---|---|
| tt | 0.455 | 114 | 0.47 | 1.2 |
| tt | 0.85 | 179 | 0.30 | 0.8 |
| tt | 1.255 | 223 | 0.24 | 0.6 |
| ss_hot | 0.455 | 108 | 0.44 | 1.3 |
| ss_hot | 0.85 | 161 | 0.29 | 0.9 |
| ss_hot | 1.255 | 188 | 0.25 | 0.7 |
| ff_cold | 0.455 | 130 | 0.47 | 1.1 |
| ff_cold | 0.85 | 184 | 0.33 | 0.7 |
| ff_cold | 1.255 | 262 | 0.24 | 0.5 |

The port capacitance is the wells' capacitance plus xctune, and it adds to C2 at loop frequencies. The wells' part was already there before this change. A continuous-time estimate of the loop (Icp 300 uA, R 30 kohm, C1 10 pF, C2 0.38 pF, Kvco 55 MHz/V, N 32) gives these phase margins:

| Case | Crossover (MHz) | Phase margin (degree) |
|---|---|---|
| C2 alone | 2.40 | 68.1 |
| wells on vctrl, 0.85 V | 2.32 | 63.7 |
| this cell, 0.85 V | 2.28 | 60.9 |
| wells on vctrl, 0.455 V | 2.26 | 60.3 |
| this cell, 0.455 V | 2.21 | 57.4 |

The change costs about 3 degrees, of which the pole takes 0.6 to 1.3 and the extra 0.1 pF the rest. Note that the wells alone already take 4 to 8 degrees from the planned 68. The filter's C2 could be reduced by the port capacitance to recover the planned C2 pole.

## Tuning curves after the change

vco bench, schematic, all 64 bands at five points of the window:

| Corner | f_low_ghz | f_high_ghz | overlap_steps | kvco_min_mhz_v | kvco_max_mhz_v |
|---|---|---|---|---|---|
| tt, before | 2.8780 | 3.5176 | 3.24 | 39.2 | 74.3 |
| tt, after | 2.8781 | 3.5157 | 3.17 | 40.0 | 71.8 |
| ss_hot, before | 2.6971 | 3.3638 | 2.34 | 23.8 | 71.3 |
| ss_hot, after | 2.6975 | 3.3629 | 2.31 | 24.5 | 69.1 |
| ff_cold, before | 3.0545 | 3.6503 | 4.00 | 47.8 | 73.4 |
| ff_cold, after | 3.0543 | 3.6476 | 3.87 | 46.1 | 71.6 |

osc_low, osc_high and band_overlap stay met at every corner. At tt the band curves moved by -2.3 to +0.15 MHz, and the secant gains by a few percent, because the wells' load at 6.4 GHz in the bench is now xctune behind xrtune instead of the 4 kohm feed.

## Bench and loop frequency

With the new cell, band 27 at tt in the bench deck run for 30 ns (4 kohm feed, vctrl 0.8812 V, measured over its last 10 ns) gives 3200.72 MHz, and the ripple run with the filter on vctrl gives 3200.44 MHz at the same mean vctrl. The same bench point run for the bench's own 10 ns gives 3198.41 MHz. The 2.3 MHz between the two bench runs comes from the oscillator still settling in the bench's 10 ns, not from the tuning node, so at that point the vco bench's curve sits about 2 MHz below the settled oscillator.
