# Dummy-node buffer offset

## What failed

The buffer that holds the dummy node vx at vctrl held it 20 to 60 mV off in the pfdcp transient (tt, schematic), and the net charge per cycle followed that offset.

## Cause

Two things set the offset.

- Each input pair first folded only one side into vx, with a fixed 5 uA sink to balance the rest. That centres each pair when it works alone, but where both pairs work the sink is wrong by half a tail current.
- While both currents are steered to vx, any difference between UP and DN flows into the buffer, so vx moves by that difference over the buffer's gm. With 10 uA tails (about 0.14 mS) a 0.2 % difference at code 3 is 5 mV, and each edge shares the cascode drain charge (about 0.25 pF on pd and nd together) across that offset.

## Fix

Both sides of both pairs now reach vx, the nmos pair through a fold and an nmos mirror plus a matched cascoded pmos source, the pmos pair directly and through an nmos mirror, so the output current is zero at balance in every region. The tails were raised to 25 uA a pair. In the DC sweep with both currents on the dummy (tt) vx stays within 3 mV of vctrl from 0.4 to 1.0 V and within 11 mV up to 1.4 V.
