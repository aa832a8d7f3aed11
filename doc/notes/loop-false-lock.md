# Settling run: a resting point at -1.5 ns

## What failed

An early settling run at tt (schematic pfd, cp and bias of that time, a plain 30 kohm, 10 pF and 0.38 pF stand-in for lf, behavioural oscillator) started at +1 ns, overshot to -1.7 ns and then rested at -1.498 ns for the last 200 cycles of 4 us. The settling test as first written called that settled, because it asks only that the error stay within 10 ps of its final value for 20 cycles.

## Cause

In that state fb led by 1.5 ns in every cycle. The DN pulse alone pulled vctrl from 1.07 V down to 0.39 V on C2, below the compliance of the pump's NMOS sink, so DN delivered only about 175 uA. During the reset overlap that followed, the strong UP source then charged vctrl back by 0.67 V. Net charge balanced only with a long DN pulse, so the large error sustained itself. The mean vctrl (1.006 V) was still at the lock point, and only the phase was wrong.

From +0.3 ns the same deck settled to -13.6 ps in 0.7 us. With the current cp, pfd and lf the run from +1 ns settles to -10.5 ps (settling deck, tt, schematic), so the state is not reached any more. It remains possible wherever a pulse of about 1 ns swings C2 out of the pump's compliance.

## Fix

The bench now also requires the final error to stay under 0.5 ns, the width at which lock_win flags a cycle, so a loop resting at a large error reads locked = 0.
