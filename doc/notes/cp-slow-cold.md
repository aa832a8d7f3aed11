# Pump at the slow and cold crossing

## What failed

With the charge gain measured across the window, the model bench's crossed figures at ss_hot take the gain at -20 C point by point. At the window's high end (band 12, 1.255 V) the gain there is 0.326 of the DC current, and the sampled loop reads 1.04 MHz and 2.97 dB against the 2 MHz and 2.5 dB of the crossed rows (`signoff sim signoff/mercer_quad.toml model --corner ss_hot`, commit a21b560, schematic, MERCER_JOBS=3, 7 min 40 s wall, 15.1 CPU-minutes). The pfdcp bench at the same crossing (`--corner ss_hot --at temp=-20`, commit 88fdc37, which read the gain over cycles 6 and 7) reads gains close to those and a static phase error above 50 ps at the window's top.

| Cells | 0.455 V | 0.655 V | 0.855 V | 1.055 V | 1.255 V |
|---|---|---|---|---|---|
| as landed, signed error | +36.3 ps | +69.8 ps | +23.2 ps | +25.3 ps | +87.6 ps |
| as landed, charge gain | 0.566 | 0.371 | 0.946 | 0.785 | 0.233 |
| commit 88fdc37, signed error | +14.1 ps | +31.5 ps | +16.5 ps | +20.8 ps | +56.0 ps |
| commit 88fdc37, charge gain | 0.726 | 0.455 | 0.889 | 0.797 | 0.319 |

The cells as landed were run with the bench of commit 88fdc37, so both rows are measured the same way. The crossed rows passed before only because the gain was read at mid-rail, where it is 0.9 at this crossing.

## Cause

Not found yet. Between pulses vx sits within 13 mV of vctrl and vrep within 27 mV at all four points we read (0.455, 0.655, 0.855 and 1.255 V), so neither the dummy-node buffer nor the replica amplifier runs out of range. The steering switches are weakest here: the dummy gate of UP drops 0.39 V at 0.855 V and that of DN 0.37 V at 1.255 V, where both halves of each gate see little more than their threshold. The gain does not fall smoothly with the switch drop, though (0.455 at 0.655 V, 0.889 at 0.855 V), so the switches alone do not explain it.

## Status

Not fixed. The crossed rows at ss_hot stand in signoff/pending with these figures. The static phase error at this crossing has no row of its own, and the crossings stay listed as a part not recorded yet.
