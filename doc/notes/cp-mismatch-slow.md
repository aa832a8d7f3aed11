# Static phase error under mismatch at ss_hot

## What failed

The ten fixed-seed mismatch samples of the pfdcp bench at ss_hot read 120.1 ps at worst against the specification's 50 ps (sample 8: +76, +41, +44, +64 and +120 ps from 0.455 to 1.255 V, sigma 20.9 ps over the fifty values), while the same seeds at tt read 46.0 ps. The error grew towards the ends of the window.

## Cause

Two terms of the pump grew at the window's ends.

- The replica amplifier folded one side of each input pair into pgate and sent the other to a rail. Where one pair works alone, at either end of the window, the fixed half-tail currents of the idle pair are missing from pgate, and the working pair must take an input offset to replace them. With nominal devices at ss_hot, vrep sat 44, 22 and 122 mV below vctrl at 0.455, 0.855 and 1.255 V, and in sample 8 it sat 278 mV below at 1.255 V. The replica then balances UP and DN at a voltage that is not vctrl, and the main branch does not.
- Any UP and DN difference flows into vx between pulses and holds vx off vctrl by that difference over the dummy-node buffer's gm. In sample 8, vx sat 33.5 mV below vctrl at mid-rail (3.0 mV without mismatch). The buffer's gm is also lowest at the ends, where one of its input pairs works alone.

The charge gain falls at the ends too, as the note on the charge gain across the tuning window shows, so the same charge imbalance takes a longer skew to cancel there.

## Attempts

Each run is `signoff sim signoff/mercer_quad.toml pfdcp --corner ss_hot --samples 10 -j 3` with MERCER_JOBS=1, on the schematic with wire estimates. Each attempt keeps the one before it.

| Attempt | Change | Worst of the fifty values | Sigma | Values over 50 ps | Wall, CPU |
|---|---|---|---|---|---|
| 1 | replica switch a fifth of the main switch, for icp code 4 | 124.6 ps (sample 8, 1.255 V) | 21.7 ps | 3 | 5 min 23 s, 15.4 min |
| 2 | dummy-node buffer at twice the current and width, vx capacitor 0.8 to 0.2 pF (commit 8f15d85) | 71.4 ps (sample 8, 1.255 V) | 13.1 ps | 1 | 5 min 23 s, 14.2 min |
| 3 | replica amplifier with both sides of both pairs into pgate, base current 40 to 33 uA (commit 88fdc37) | 32.9 ps (sample 4, 0.455 V) | 7.0 ps | 0 | 5 min 8 s, 13.8 min |

The first attempt alone left sample 8 where it was. The second halved the vx offset in sample 8 (33.5 to 18.6 mV at mid-rail). The third brought vrep to within 17, 17 and 28 mV of vctrl at 0.855, 1.255 and 0.455 V on nominal devices. It adds eight devices to the cell, so from the first of them on every sample draws other values than before, and the samples of attempt 3 are not the devices of attempts 1 and 2.

## Result

With attempt 3 the nominal errors at ss_hot are -8.4, -1.7, +12.8, +12.5 and +7.7 ps from 0.455 to 1.255 V (span 21.1 ps), and the worst of the mismatch run is 32.9 ps, inside the 40 ps that leaves 10 ps of margin. The pfd and cp take 1.20 mW at ss_hot, against 1.06 mW before the buffer was doubled.
