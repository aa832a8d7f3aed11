# Transistor run: oscillator below the fitted curve

The transistor run starts the oscillator at the settled vctrl, but the oscillator then runs below the frequency that the fitted band curve predicts.

| Loop bench, tt, schematic | Value |
|---|---|
| vctrl from the settling run (.ic) | 0.833 V |
| vctrl when pfd_en rises, 23.3 ns | about 0.89 V |
| Fitted curve of band 27 at 0.89 V | about 3.204 GHz |
| Oscillator over the last 10 ns of the pre-roll | 3.1958 GHz |

Two effects add up:

- The start of oscillation injects charge into vctrl through the varactors, which lifts it by about 60 mV within the first nanoseconds. It then decays slowly as C2 shares its charge with C1 through R.
- The vco bench feeds vctrl from an ideal source through 4 kohm and loads the divider outputs with 20 fF each. Inside the pll, vctrl sits on the filter's C2 (0.38 pF at the varactors), and each divider output drives three converters. A check with band 36 of an earlier vco revision at 1.004 V gave 3.1244 GHz on the vco bench and 3.1219 GHz with the lf cell added on vctrl, so C2 alone accounts for about 2.5 MHz of the offset.

The step response is taken as the difference of two runs, so the offset does not affect the correction sign. It does show as drift in the plain run (tran_drift_ps_per_cycle), and at about 8 MHz it is as large as one band step.
