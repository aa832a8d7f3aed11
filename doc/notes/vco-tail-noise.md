# Oscillator: tail current noise in the jitter estimate

## What failed

The random-jitter estimate misses the specification's 1.5 ps at ss_hot. It is an estimate from .noise and the oscillator's impulse sensitivity (schematic), integrated from 10 kHz to 40 MHz with the loop's continuous transfer functions, and was run as `MERCER_CORNER=CORNER python3 -m mercer.bench.noise PARAMETERS` on the parameters that `characterise(place, "loop")` wrote at the same corner. At ss_hot the characterisation only completes with its pump-table floor raised from 10 to 50 nA, because the UP table reads -17 nA at a rail.

| Source | tt (ps rms) | ss_hot (ps rms) |
|---|---|---|
| oscillator, after the loop | 1.510 | 1.533 |
| bias | 0.825 | 0.917 |
| pump and PFD | 0.188 | 0.240 |
| filter resistor | 0.051 | 0.059 |
| dividers and retiming | 0.039 | 0.050 |
| CML divider and converters | 0.030 | 0.034 |
| Total | 1.732 | 1.804 |

Almost all of it is noise of the tail current. At ss_hot the largest single devices are the tail mirror's diode xmdiode (1.23 ps), the tail gate filter resistor xrfilter (0.88 ps), and the bias cell's xmn1, xmp1, xmn2 and xo_vco (0.60, 0.37, 0.37 and 0.28 ps), whose noise reaches the tail through ib_vco. The free-running oscillator estimate is -87.9 dBc/Hz at 1 MHz.

## Cause

The varactors sit between the tank nodes and their wells on tune, so the tank's common mode tunes the oscillator just as vctrl does, and the tank's common mode follows the tail current. Kicks into ta alone give a common-mode ISF with a dc part of 0.48 at tt and 0.45 at ss_hot, against a differential ISF of 0.91 rms. A slow current into the tail therefore moves the frequency directly. We checked the size of that path without the ISF. In a copy of the vco bench's deck (band 27, vctrl 0.907 V, tt), a dc current into the tail node moves the oscillator by 61 MHz/mA between +50 and -50 uA, where the ISF predicts 54 MHz/mA. A dc current into ta alone moves it by 33 MHz/mA, where the ISF predicts 24.

Three things feed slow noise into the tail current:
- xrfilter is 31 kohm at the gate of a 456 um tail device. Below the filter's 2.9 MHz pole its 23 nV/sqrt(Hz) reaches the gate in full, and at 1 MHz it puts six times the tail device's own noise into the tail current (ss_hot, tank .noise).
- xmdiode is a 4/0.5 um device at 20 uA, and the tail copies its flicker noise 114 times, eight times the tail device's own noise at 1 MHz.
- The bias cell's noise on ib_vco passes through xmdiode in the same way.

The filter's pole lies at the loop bandwidth, where the loop no longer suppresses oscillator noise, so the filter leaves these sources untouched exactly where they count.

## Fix

The fix belongs to the vco cell and is not made yet, so the jitter row stays in signoff/pending. Either change attacks the cause:
- Take the varactor gates off the tank's dc level. The gates can be coupled to ta and tb through cap_mim_m3_1 and biased from a fixed reference through large res_high_po resistors, as the bank's bottom plates are, so that the common mode no longer tunes the oscillator.
- Quieten the tail current where the loop cannot help. The tail gate needs a filter whose resistor noise stays below the tail device's own, and a mirror diode of more area for less flicker.

A larger filter capacitor alone is not enough. With xcfilter raised to 18 pF (pole near 290 kHz, scratch copy of the cell, ss_hot) the estimate stayed at 1.84 ps, because the stiffer tail gate slowed the amplitude's recovery after a kick and raised the common-mode ISF's dc part to 1.49.
