# Delay mismatch between the UP and DN paths

## What failed

Once the pump's UP and DN currents matched under mismatch, sample 5 of the pfdcp mismatch run (tt, schematic, 0.9 V) still read about 15 ps off its nominal value. Its DN pulse ended 10.7 ps later than without mismatch, while the common reset moved by under 1 ps.

## Cause

Each pulse end runs from the shared reset through its own flop (0.5 um reset discharge, 2 um restoring pmos) and four buffer stages, most of them 1 um to 3 um wide at L = 0.15 um. The kit's threshold sigma for a 1 um by 0.15 um nfet is about 15 mV, and the slow flop nodes turn that into picoseconds of delay.

## Fix

Every device on the UP and DN paths, flops and buffers, is doubled in width, and the reset nand is doubled to drive the larger reset devices. The reset delay chain is shared by both pulses, so it keeps its minimum sizes. UP pulses are 448 ps wide at zero skew (tt, 0.9 V, one transient), and the worst mismatch value of the pfdcp bench fell to 29.9 ps. The figures are in the note on static phase error under mismatch.
