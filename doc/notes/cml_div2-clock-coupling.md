# cml_div2: clock coupling time constant

## Failure

With the transistor oscillator in benches/quad.sp (schematic, tt), Q trailed I by 86.4 degrees instead of 90, and every phase error in the bench was 2.8 to 4.3 degrees. The same divider driven by an ideal differential sine through 50 ohm gave 89.8 degrees.

## Cause

The clock gates were biased through 20 kohm to the clock level, with 0.2 pF coupling capacitors, a time constant of 4 ns. The bench starts the oscillator with a differential kick of 0.4 V on the tank, which the coupling capacitors pass to the clock gates as a differential offset. That offset was still 0.1 V several nanoseconds later and moved the clock crossings, and so the latch that switches on the falling crossing (the slave, which makes Q), by about 5 ps. The mean levels of the clock gates differed by 64 mV over the measurement window.

The same offset appears in the loop whenever the tank amplitude or common mode steps, for example on a band change.

## Fix

The clock bias resistors are now 5 kohm (corner 160 MHz, 1 ns). At 2.9 GHz they load the 50 fF of clock gates by under 3 percent. Q now trails I by 89.9 degrees at tt, and the quad bench measures its window from 8 ns, eight time constants after the kick.

## Input sensitivity

We checked the divider alone with an ideal differential sine through 50 ohm into the clock inputs, the six converters as load:

| Corner | Input | Amplitude, each side | Result |
|---|---|---|---|
| tt, ss_hot, ff_cold | 2.9 and 3.5 GHz | 0.3 V | divides, Q at 89.95 degrees, except below |
| ss_hot | 2.9 GHz | 0.3 V | does not divide cleanly (periods of 687 to 720 ps) |
| ss_hot | 2.9 GHz | 0.4 and 0.5 V | divides, Q at 89.94 degrees |

The transistor tank in benches/quad.sp swings 0.56 V each side at ss_hot and 0.62 V at tt (mid band), so the margin at the slow corner and the low end of the band is about 1.4 in amplitude. A tank that loses more than a quarter of its swing at ss_hot on the lowest band would need larger coupling capacitors or a stronger hold pair.
