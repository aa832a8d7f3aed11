# Replica and main branch on different model bins

## What failed

With the replica loop working, the DC sweep of the pump alone (tt, schematic) still showed UP and DN 0.8 to 3.4 % apart at code 3, flat across the window.

## Cause

The replica's devices did not use the main segments' finger widths. First the replica sink was one 15 um finger against four 3.75 um fingers in the segments, later the replica's nmos cascode was two 3 um fingers against one 6 um finger. The kit's nfet_01v8 is binned by finger width, so each pair sat on different bins and carried different currents at the same bias. The replica balanced its own UP and DN, but it no longer copied the main branch.

## Fix

Every copy of a unit now uses the unit's finger widths (sinks 3.8 um, nmos cascodes 6 um, pmos sources and cascodes 29 um), the replica included. UP and DN then agree within 0.3 % from 0.5 to 1.3 V at codes 0, 3 and 7 (pump alone, tt) and within 0.3 % across the window at ss_hot and ff_cold.
