# Oscillator: varactor inversion at the top of the window

## What failed

With the pfet_01v8 varactors wired gate to the tank and source, drain and n-well to vctrl, the band curves bent over at the top of the tuning window. In a dev run at tt (schematic, stand-in load of 25 fF per side and an ideal 20 uA into ib), code 0 rose 25 MHz per 0.2 V at 0.5 V but only 7 MHz per 0.2 V between 1.1 and 1.3 V, and fell again above that (4.3407 GHz at 1.1 V, 4.3384 GHz at 1.3 V). The secant gain spread over the window was 3.7 to 1, and the sign of Kvco turned negative inside the sweep from 0 V to vdd.

## Cause

The tank common mode sits near 0.97 V and each tank node swings about 0.65 V. At vctrl = 1.3 V the gate falls to about 1.0 V below the well on every negative peak, past the pfet threshold. The source and drain then supply holes, the channel inverts and the gate capacitance rises again, so the average capacitance stops falling with vctrl.

## Fix

Source and drain of each varactor are tied to vss instead of vctrl. The p+ diffusions stay reverse biased against the well (vctrl is never below 0 V) and the gate never falls below them by a threshold, so the device cannot invert. Its capacitance then falls monotonically from accumulation into deep depletion. Small-signal C-V at 3.2 GHz for a 10/0.5 device with the gate at 0.96 V: 40.6 fF with the well at 0 V, 14.2 fF at 1.0 V, 9.6 fF at 1.6 V and 7.9 fF at 2.2 V, where the vctrl-tied device returns to 37 fF. The p+ to well junction adds capacitance from vctrl to vss, which joins the loop filter's C2.

After the change the secant gain over the window varied by about 1.2 to 1 inside one band (same dev setup, 100 um of varactor per side). The varactor was then halved to 45 um per side for the planned gain.
