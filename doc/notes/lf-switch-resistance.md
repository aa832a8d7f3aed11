# Resistor switches weak at mid-rail

## What failed

With 4 um nfet and 8 um pfet transmission gates the filter resistor read 19.4 kohm at code 0 instead of 15 kohm (AC bench of the filter, tt, vctrl 0.9 V).

## Cause

At 0.9 V both halves of a gate are weak: the nfet has under 0.2 V of overdrive after body effect and the pfet's threshold is near 0.95 V, so each closed gate was about 1.5 kohm.

## Fix

The gates were widened to 20 um nfet and 40 um pfet, about 300 ohm each at mid-rail, and the base resistor was shortened by one closed gate. The code steps are now 4.5 to 5 kohm.

At ss, 1.71 V and -20 C these gates still reached 6.8 kohm each near mid-rail, and the loop peaked there, so they are now low-vt (loop-peaking-slow-cold.md).
