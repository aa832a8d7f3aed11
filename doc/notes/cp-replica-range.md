# Replica amplifier ran out of range at the ends of the window

## What failed

The first replica amplifier had an nmos pair and a pmos pair in parallel, each with a simple current mirror, summing into the pgate diode. In the DC sweep of the pump alone (tt, schematic) vrep stopped following vctrl below 0.75 V and above 1.0 V, and pgate sat at one end of its range.

## Cause

Two faults added up.

- The pmos pair can only work below about vdd - 1.15 V, because the pfet_01v8 threshold is near 0.95 V at tt. The nmos pair works above about 0.75 V. Where only one pair worked, its mirror could only add current to the pgate diode (or only remove it), so the trim was one-sided and the needed value sat outside it.
- The nmos pair's drains went into pmos diodes at vdd - 1.0 V, while its tail sits at vctrl - 0.55 V. At the top of the window at ss_hot the pair had no drain headroom.

## Fix

The nmos pair now folds into a cascoded pmos source held near vdd - 0.25 V by vbpc, and both pairs add to the pgate current in the same sense, so each pair alone trims over the same range. The pgate diode gained a cascode too, because without it the 0.75 V difference in source-drain voltage between the diode and the unit sources (L = 0.25 um, gm/gds near 35) made the mirror ratio 30 % low and left the loop at the edge of its range. After the change vrep follows vctrl within 50 mV from 0.5 to 1.4 V and the DC sweep shows UP and DN within 0.3 % from 0.4 to 1.3 V (pump alone, tt, schematic).
