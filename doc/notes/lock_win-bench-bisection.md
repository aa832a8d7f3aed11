# lock_win bench: bisection trials that never moved

## Design

The lockwin bench is a hand-written deck. PULSE sources with 50 ps edges drive up, dn and clr through 200 ohm and two kit inverters each, and wide is loaded by the logic's synchroniser input. A .control block runs five short transients by alterparam and reset: a 1 ns UP pulse followed by an idle cycle, a 0.2 ns UP pulse, 0.2 ns UP and DN pulses in two cycles (which also give the cell power), and a 1 ns DN pulse on the other detector. The threshold is then found by ten halvings of the UP width between 0.2 and 1 ns. Each trial keeps the pulse width measured at the cell's input, and the threshold is the mean of the widest width that left wide low and the narrowest that set it.

## What failed

In the first run every trial after the first used the same 0.6 ns width, and the log ended with `&middle: no such variable` (lockwin bench, tt, schematic).

## Cause

A vector made by `let` belongs to the plot that is current at the time. Each `tran` makes a new plot current, so the midpoint computed before the transient could no longer be read after it, and the trial was never recorded as above or below the threshold.

## Fix

The midpoint is copied into a shell variable (`set trial = "$&middle"`) before the transient, and the bounds are kept as shell variables too. The supply is read through `.csparam supply`, because inside a transient plot the name vdd is the node voltage vector, not the parameter.
