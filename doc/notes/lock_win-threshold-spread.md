# lock_win: pulse-width threshold spread over the corners

## Design

lock_win forms UP OR DN with a NOR. While either input is high, a pfet switch charges node rc through a res_high_po resistor into a gate capacitor, and an inverter flags rc crossing its threshold near vdd/2. Its output sets detector A while clr is low and detector B while clr is high. The other detector is held cleared by clr, and wide is the collecting detector's latch. Once both inputs fall, an nfet resets rc in about 50 ps. Every part of the threshold scales with vdd, so the supply matters little, and the resistor, the capacitor and the mobility set the spread.

## What failed

The first cut used a 1/0.15 pfet switch and a 2/1.4 nfet gate capacitor with 20 kohm. The threshold read 0.516 ns at tt, 0.715 ns at ss_hot and 0.391 ns at ff_cold (lockwin bench, 25 ps steps, schematic). ss_hot was outside 0.35 to 0.7 ns.

## Cause

The corners pair high resistance and high capacitance with slow, hot devices, and low with fast, cold ones, so all of them move the threshold the same way. res_high_po moves +18 % at ss_hot (+14 % sheet, +3.6 % from 27 to 100 C) and -17 % at ff_cold. The switch's on-resistance was 3 kohm, and hot mobility added most of another 10 % at ss_hot. The nfet gate capacitor added its own share, because its threshold drops when hot and it inverts earlier on the ramp.

We measured the RC delay alone (xb falling to the trip inverter switching) for three choices:

| Capacitor and switch | ss_hot (ns) | ff_cold (ns) | ratio |
|---|---|---|---|
| nfet gate, 1/0.15 switch | 0.631 | 0.355 | 1.78 |
| cap_mim_m3_1 3.2 x 3.2, 3/0.15 switch | 0.792 | 0.370 | 2.14 |
| pfet gate to vdd, 3/0.15 switch | 0.580 | 0.362 | 1.60 |

The MIM capacitor adds its +-11.5 % corner to the resistor's. A pfet gate tied to vdd stays inverted from 0 V up to the trip point, so its capacitance does not move with the threshold voltage, and its oxide corner (3.7 % thicker at ss) runs against the resistor's.

## Fix

The cell uses the pfet gate capacitor (2/1.4, about 23 fF) with a 3/0.15 switch. With 20.5 kohm the threshold read 0.491 ns at tt, 0.640 ns at ss_hot and 0.386 ns at ff_cold (lockwin bench, 15 ps steps, schematic without wire loads).

## Wire loads

Adding the estimated wire loads (1 fF on each internal net, two of them on the RC) raised the threshold to 0.529 ns at tt, 0.702 ns at ss_hot and 0.415 ns at ff_cold (lockwin bench rewritten with PULSE sources and a bisection, schematic). Part of the shift may come from the bench, which now measures the width at the cell in every trial. ss_hot then sat on the 0.7 ns edge. The resistor was shortened to 18.8 kohm (l = 17.9 um) to bring the centre back. The threshold now reads as follows (lockwin bench, schematic):

| Corner | Threshold (ns) |
|---|---|
| tt | 0.496 |
| ss_hot | 0.660 |
| ff_cold | 0.388 |
| ss, -20 C, 1.71 V, high passives | 0.555 |
| ff, 100 C, 1.71 V, low passives | 0.454 |
| ss, 100 C, 1.71 V, low passives | 0.540 |
| ff, -20 C, 1.89 V, high passives | 0.489 |

The last four rows are crossings run outside CI. In every run a 1 ns pulse on UP or DN sets wide, a 0.2 ns pulse on either or both leaves it below 2e-4 of vdd, and the detector clears in the following cycle.

lock_win has since moved from UP or DN to the time UP and DN differ, and its thresholds read 0.473, 0.624 and 0.372 ns at tt, ss_hot and ff_cold (lock_win-pfd-overlap.md).
