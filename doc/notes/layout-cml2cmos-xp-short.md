# cml2cmos: xp shorted to ib

## What failed

LVS of cml2cmos merged xp into ib: the port ib also held the coupling capacitor's bottom plate, the xinn drain and the xrp end, and the schematic's xp had no partner.

## Cause

The via stack that takes xp from the xrp end up to the capacitor's met3 bottom plate was placed at the top of the resistor end. Its met2 pad reached y 7.74 um, while the met2 wire that carries ib from the bias diode to the tail gate runs at 7.7 to 8.1 um.

## Fix

The stack sits at the bottom of the resistor end and xp rises to the bottom plate on met3, which crosses the ib wire on a different layer. The crossing is 0.5 by 0.4 um.
