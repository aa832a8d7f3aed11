# Oscillator: bank switches stressed past the 1.8 V rating

## What failed

The open bank switches first had their bottom plates lifted to vdd through 56 kohm. At ff_cold with code 0 at the top of the window (1.345 V), the tank nodes swung from 0.48 to 1.93 V and the bottom plates, which follow the tank through their MIM units, from 1.32 to 2.57 V (dev run with the bench's deck, schematic). With the switch gate at 0 V that puts 2.57 V across the gate oxide of a 1.8 V nfet. The switches stayed off and the band plan met its rows, but the stress exceeds the device rating.

## Cause

An open plate carries the full DC bias plus most of the tank swing, because the MIM unit is several times larger than the switch's off capacitance. A plate biased at vdd therefore peaks near vdd plus the single-ended amplitude.

## Fix

The bit inverters now take their high level from a res_high_po divider (81 and 101 kohm, about 10 uA, bypassed by 0.2 pF) instead of vdd, so an open plate sits near 0.6 vdd. In the same run the plates then swung from 0.51 to 1.78 V. The lowest plate voltage still holds the open switch 0.5 V below its threshold, and no node of the bank exceeds vdd. The lower reverse bias raises the switch's junction capacitance slightly and moved code 0 down by about 0.2 %.
