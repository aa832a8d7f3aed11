# Oscillator: tail current starved by a small PMOS pair

## What failed

The first cut (NMOS pair 40/0.15, PMOS pair 100/0.15, tail mirror 125 to 1) drew 1.06 mA at its operating point instead of 2.5 mA, and oscillated at 6.45 GHz at code 0 (dev run, tt, schematic with a stand-in load).

## Cause

In the complementary core the tail sets the current only while the PMOS pair can carry it. A 100 um PMOS at 1.25 mA needs more source-gate voltage than the supply leaves, so the tank common mode dropped to 0.95 V and pushed the tail node down to 0.15 V, below the tail's saturation voltage of 0.13 V plus margin. The tail fell into triode and the current collapsed.

## Fix

The PMOS pair was widened to 250 um (5 uA/um, gm/ID near 10.5) and the NMOS pair to 160 um (7.8 uA/um, gm/ID near 15), which lifts the common mode to 0.97 V and the tail node to 0.2 V. The tail got 114 fingers of the 4/0.5 diode so that the core draws 2.5 mA in oscillation, where the swing raises the average current above the 2.24 mA of the operating point. The larger devices also supply much of the tank capacitance that the 2.0 nH coil needs at 3.2 GHz, so the fixed capacitor shrank to 0.44 pF.

## The tail as it is now

The tail has since grown to 128 fingers of the diode and 2.8 mA in oscillation (see the note on the tuning gain at the lock points), and both mirror devices sit on res_high_po source resistors, 58 ohm under the tail and 7.4 kohm under the diode (see the note on tail current noise). The tail gate is filtered by 2.0 Mohm into 3.6 pF, with a bypass that hold closes (see the note on the tail gate filter). The filter carries no dc current, so it takes no headroom. In a 150 ns run of the vco bench's deck at ss_hot (band 11 at 0.77 V, schematic) the tail node ran at 0.471 V and the tail device's source at 0.164 V, which leaves 0.31 V across the tail device against its Vdsat of 0.13 V.
