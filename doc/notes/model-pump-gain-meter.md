# Pump gain read low from the filter's voltages

## What failed

With LOOP's reset codes at icp 4 and rsel 4, the characterisation's pump gain at tt fell from 0.719 to 0.641. The DC current at mid-rail rose by 25 % (308.2 to 385.2 uA), but the charge gain near the zero rose by 11 % only (221.8 to 247.0 uA). Two transients of the pfdcp deck at each pair of codes separated the two codes, with the charge read both ways.

| icp, rsel | Charge gain from C1 and C2 | Charge gain from the pump's output current |
|---|---|---|
| 3, 3 | 221.4 uA | |
| 4, 3 | 271.7 uA | 275.9 uA |
| 3, 4 | 201.8 uA | |
| 4, 4 | 247.3 uA | 267.2 uA |

The gains come from `mercer.bench.character.charge_gain` called outside the bench at tt (schematic) with the module's codes set to each pair, 10 ps either side of the zero that the pfdcp bench's search finds at its own code, with C1 at 10.25 pF for the capacitor readings. The pump code moves the gain as its DC current does (x1.23). The filter code alone took 9 % off it when read from the capacitors, and 3 % when read from the current.

## Cause

The charge was taken as C1 times the change of v(xlf.c1) plus C2 times the change of vctrl, sampled half a cycle after each pulse. With the deck's C2 of about 0.4 pF, R C2 is 12 to 14 ns at rsel 3 and 4, so at a sample much of a pulse's charge has not yet reached C1. Whatever capacitance on vctrl and inside the filter is not in the assumed C2 then holds charge that the sum misses, and a larger R leaves more of it there. At rsel 4 the sum read 7.4 % low, at rsel 3 1.5 %.

## Fix

The characterisation places a 0 V source (vmeter) between the pump's output and vctrl in its own copy of the pfdcp deck, and integrates its current over the same two cycles, from one quiet mid-cycle to another. The gain no longer depends on C1, C2 or the time the filter takes to share its charge.

## Result

| Corner | pump_gain, capacitors | pump_gain, current | Charge gain near the zero, current |
|---|---|---|---|
| tt | 0.641 | 0.695 | 267.6 uA |
| ss_hot | 0.679 | 0.756 | 247.9 uA |
| ff_cold | 0.532 | 0.565 | 260.4 uA |

Both columns come from the model bench's characterisation at icp 4 and rsel 4 (`signoff sim signoff/mercer_quad.toml model --corner CORNER`, schematic), the first before the fix and the second after it.

The loop bench at ff_cold, with the gain still read from the capacitors, left the model 5.66 % behind the transistors on the phase step (37.31 against 40.14 ps at the last edge). Run again from the same recorded transistor runs with the current's gain (0.565), the model gives 38.98 ps and 2.33 %. The loop bench after the fix (`signoff sim signoff/mercer_quad.toml loop --corner ff_cold`, schematic) gives model_error_pct 2.07 (39.16 against 40.19 ps).
