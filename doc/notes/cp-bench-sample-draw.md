# Pump currents from another mismatch draw

## What failed

In the mismatch run of the pfdcp bench (tt, schematic), the printed up_ua and dn_ua did not follow the static phase error. Sample 10 printed UP 302.8 uA and DN 309.7 uA, but the operating point of that sample's phase deck, with both currents steered to vx at 0.9 V, gave UP 285.0 uA and DN 272.3 uA.

## Cause

The kit draws each device's threshold shift when the netlist is expanded, in the order of the instances. The phase decks of the five window points share one netlist and so share one draw. The pump-current deck holds only the pump and the bias, so the same seed gives its devices other values. Its currents therefore describe a different set of devices.

## Status

Not fixed. Without mismatch the two decks agree, and the loop bench reads the pump currents only at the nominal corners. Under mismatch the up_ua and dn_ua figures must not be used to explain the phase error. A fix would read both currents inside the phase deck's own session.
