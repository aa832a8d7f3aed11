# Settling run: time step and the behavioural fb edge

The behavioural fb is a B-source, `tanh(40 sin(...))` of the divided phase, driven through 100 ohm into two kit inverters. Its edge is about 60 ps wide and carries no breakpoint, so ngspice places it, and the pump pulses that follow it, only as finely as the time step allows.

## What failed

We first let the settling run take steps of up to 200 ps with the default truncation control (trtol 7). Against a run held to 10 ps steps, the fb-to-ref error moved by up to 120 ps in single cycles, far beyond the settling tolerance of 10 ps. Softening the fb edge (tanh gain 4) did not help, because the pump pulses need the same resolution. A plain 20 ps maximum step was accurate but took 12 minutes for 4 us on a loaded machine.

| Settling deck, tt, schematic, first 100 ns | Worst error difference from the 10 ps run | Points per 100 ns |
|---|---|---|
| 200 ps maximum, trtol 7 | 120 ps | 882 |
| 50 ps maximum, trtol 7 | 7 ps | 2171 |
| 20 ps maximum, trtol 7 | 3 ps | 5129 |
| 200 ps maximum, trtol 1 | 5 ps | 1717 |
| 200 ps maximum, trtol 0.3 | 1 ps | 2550 |

## Fix

The settling run uses `trtol=0.3` with a 200 ps maximum step, so ngspice cuts the step at every fb and pump edge and strides through the quiet part of the cycle. The phase node itself was never the problem: it integrates only the deviation from the reference, and its value after 100 ns agreed within 2e-4 cycles at every setting.

The figures above come from the deck before it carried the oscillator's tuning port, vwin and lock_win on vctrl (the note on the tuning port). Those add load on vctrl and on UP and DN but no edge of their own, so the time step was left as it is.
