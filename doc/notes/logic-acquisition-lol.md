# pll_ctrl: lol set by every acquisition

## What failed

The first pll_ctrl set lol whenever vctrl stayed outside the vwin window for 16 reference cycles in a row with the loop closed, locked or not. In the logic bench (model, typed typical case, 100 MHz reference) a normal acquisition set lol. After release the first pump pulses lasted several nanoseconds, drove vctrl to 1.80 V through C2, and kept it above window_high_v (1.3 V) for about 60 reference cycles before it settled at 0.90 V and the loop locked.

## Cause

The PFD is released at whatever phase fb has, so the first pulses of an acquisition last nanoseconds and swing C2 (0.70 pF) far outside the window. A run of 16 cycles outside can't tell that from a loop that has run to a rail.

## Fix

- Before lock, vctrl outside the window is no loss of lock. It only delays lock, which still needs 256 clean cycles.
- A loop still outside the window when the lock timeout (975 reference cycles) ends has run away, and sets lol together with cal_fail. The override case (six codes off) shows it.
- While locked, one sample outside the window still drops lock and sets lol, as the drift case shows.
