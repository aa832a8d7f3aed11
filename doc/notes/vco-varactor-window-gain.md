# Oscillator: tuning gain at the window's ends

## What fails

The plan holds Kvco at the ends of the window (vdd/2 +- 0.4 V) within x0.82 to x1.18 of its mid-rail value. The varactors (pfet_01v8, 45/0.5 a side, gates on the tank, wells on the tuning node, source and drain on vss) miss that at the high end at tt and ss_hot. The vco bench now prints the gain at both ends beside the mid-rail gain for every band that reaches 3.2 GHz inside the window, and the lowest and highest ratio (kvco_end_ratio_min and kvco_end_ratio_max). An end's gain is the slope of the parabola through its three nearest points, and the mid-rail gain the central difference.

The vco bench gives 0.683 and 0.842 at tt, 0.458 and 1.033 at ss_hot and 0.728 and 0.884 at ff_cold (commit 41bf7a6, schematic, two workers). The same figures from screens of one band near 3.2 GHz at nine points of the window (vco bench deck, schematic, the cell with the settled bank):

| Corner, band | Low end (MHz/V) | Mid-rail (MHz/V) | High end (MHz/V) | Ratios |
|---|---|---|---|---|
| tt, 27 | 57.6 | 70.4 | 45.1 | 0.82, 0.64 |
| ss_hot, 12 | 69.2 | 68.9 | 30.6 | 1.01, 0.44 |
| ff_cold, 46 | 49.7 | 62.5 | 52.2 | 0.79, 0.84 |

## Cause

The gate of each varactor sits at the tank common mode and swings about 0.55 to 0.65 V about it, so the accumulation-to-depletion step of its C-V curve is smeared over about the width of the window. Even centred, as at tt, the gain at +-0.4 V falls to 0.64 to 0.82 of its peak. At ss_hot the secant gain peaks near 0.7 V, below the window's centre of 0.855 V, because the step moves with temperature and process against a window that follows vdd/2, so the high end reaches deep depletion.

## Attempts

Each attempt split the varactor into two slices a side whose gates are coupled to the tank by cap_mim_m3_1 and biased through res_high_po from a divider of vdd, so that one C-V curve is centred below mid-window and one above. The screens are as above.

### Attempt 1: slices at 0.33 and 0.72 vdd

Two slices of 45/0.5 a side, 1 pF coupling, 5 kohm to the bias nodes, 5 pF on each bias node, the fixed capacitor cut to 0.39 pF.

| Corner | Ratios | Mid-rail (MHz/V) |
|---|---|---|
| tt | 0.91, 0.81 | 89.2 |
| ss_hot | 1.09, 0.66 | 89.7 |

The high end of ss_hot stayed at 0.66. The gain was too high for the loop, and the high slice's gate would peak near 1.98 V at ff_cold, above the 1.93 V that the tank itself reaches there.

### Attempt 2: the high slice at the oxide limit

The high slice's bias was lowered to 0.69 vdd, where its gate peaks no higher than the tank, and the weights were moved toward it. With 24 and 40 um at 0.30 and 0.69 vdd the ratios were 0.86 and 0.81 at tt, 1.01 and 0.61 at ss_hot and 0.82 and 0.88 at ff_cold. With 16 and 50 um at 0.36 and 0.69 vdd they were 0.63 and 0.81 at tt and 0.90 and 0.60 at ss_hot. At ss_hot the gain still peaked between 0.655 and 0.755 V with the high slice three times the low one.

### Attempt 3: the best balance

24 and 34 um at 0.30 and 0.69 vdd, 1.8 pF coupling, the fixed capacitor at 0.41 pF.

| Corner | Low end | Mid-rail | High end | Ratios |
|---|---|---|---|---|
| tt | 62.2 | 68.1 | 55.6 | 0.91, 0.82 |
| ss_hot | 74.0 | 68.1 | 43.8 | 1.09, 0.64 |
| ff_cold | 54.8 | 63.4 | 54.7 | 0.87, 0.86 |

This is the best spread found, and it still misses x0.82 at the high end of ss_hot. It also brought back the fault that the bank fix removed. From a start at ss_hot (band 12, mid-rail, 160 ns) it read 3.2162 GHz at 5 ns and 3.2230 GHz at 160 ns, because the nonlinear charge of the varactors lifted both bias nodes by about 50 mV when the tank started, and the divider brings them back over hundreds of nanoseconds. A change of vctrl moves that charge as well, which would put a slow pole and zero into the oscillator's tuning response.

## Decision

The cell keeps its direct varactors, and no project row holds the ratio. These limits stand in the way:
- A single slice on the tank common mode cannot hold x0.82 over +-0.4 V even when centred.
- Moving a curve needs a gate bias other than the tank common mode, so the gate is coupled, and a coupled gate is a node of its bias resistor and about 2 pF. To settle it within 5 ns the bias resistors would load each side of the tank with about 1.5 kohm, which adds about 13 % to the tank's loss, and the bias divider would need about 1 mA.
- The high slice's bias is capped near 0.69 vdd by the gate oxide at ff_cold, which leaves its curve centred below the window's high end at ss_hot.
- More varactor width to make up the coupling loss adds capacitance on vctrl and lowers the loop's third pole.

The loop model takes its gain from the measured curves at each lock point, and the kvco_lock row holds 40 to 75 MHz/V there.
