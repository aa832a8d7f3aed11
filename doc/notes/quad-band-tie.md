# quad bench: band choice on a near tie

## Failure

In the sign-off run of commit 8f16378 the project row quad_band read 0.523 step at ss_hot, against at most 0.5. ph0 ran at 1.59693 GHz on band 13, 6.1 MHz of tank frequency below 3.2 GHz with a band step of 11.7 MHz. Quadrature (0.48 degree) and duty cycle were met on that band. The same run of the quad bench at ss_hot on commit d2899ce gave the same figure and band (`signoff sim signoff/mercer_quad.toml quad --corner ss_hot --samples 0 -j 1`, MERCER_JOBS=1, schematic with the drawn cells' extraction).

## Cause

With the drawn divider and converters in the decks, 3.2 GHz at ss_hot lies almost midway between bands 12 and 13. Two things made the quad bench disagree with the loop:
- The quad bench ran its loaded point near the lock point for 6.1 ns, where the characterisation runs the same point as its power point for 14 ns. The short point read band 12 at 3.19927 GHz at 0.7623 V and gave an offset of +0.41 MHz, the long one 3.19860 GHz at 0.7547 V and +0.27 MHz. With +0.41 MHz band 13 lay 0.02 step nearer 3.2 GHz at mid-rail and was chosen, with +0.27 MHz band 12 was, as in the loop and model benches.
- The quad deck ran the chosen band at vdd/2, not at its lock point, so ph0 sat wherever the search's residual left it, up to half a step away.

## Fix

The quad bench now makes the same calls as the characterisation with scope "loop" (first_search, reference_offsets with the 100 MHz point as its power point, bands_in_use), so the two choose the same band at every corner and sample. It then reads that band's curve on the vco bench's deck, shifted by the loaded point's offset, as the characterisation does, and takes the vctrl where the curve crosses 3.2 GHz. At ss_hot this is 0.77542 V in the quad bench and 0.775419 V in the loop bench (lock_vctrl_v, characterisation of the loop bench on the same commit, band 12 in both).

The quad deck runs there with vctrl held through 4 kohm. It reads the oscillator 0.4 to 0.7 MHz below the curve, so a secant on twice the ph0 frequency moves vctrl until the deck runs within 0.3 MHz of 3.2 GHz, four deck runs at most, never outside vdd/2 +- 0.4 V. A band whose 3.2 GHz lies outside the window therefore ends at the window's edge and shows its offset in the row. The row quad_band is tightened from 0.5 to 0.2 step.

## Results

Schematic cells with the drawn cml_div2 and cml2cmos from their extraction, nominal devices, commit 19f199e, `signoff sim signoff/mercer_quad.toml quad --corner C --samples 0 -j 1` with MERCER_JOBS=1.

| Corner | Band | Step (MHz) | Curve's lock vctrl (V) | Deck there, offset (MHz) | Deck runs | Final vctrl (V) | ph0_offset_steps | Worst phase error (deg) | Duty (%) | Wall, CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28 | 8.834 | 0.8937 | -0.40 | 2 | 0.8998 | 0 | 0.453 | 50.46 to 50.50 | 87, 87 |
| ss_hot | 12 | 10.697 | 0.7754 | -0.68 | 2 | 0.7856 | 0.0019 | 0.477 | 49.80 to 49.86 | 71, 71 |
| ff_cold | 47 | 8.355 | 0.9191 | -0.52 | 2 | 0.9278 | 0 | 0.458 | 51.16 to 51.25 | 129, 129 |

The deck prints ph0 to six digits, 10 kHz, so ph0_offset_steps resolves about 0.002 step. The curve adds 17 to 43 s of CPU and the second deck run 13 to 15 s, so a run takes 70 to 130 s against about 40 s before. Three mismatch samples at tt (`--samples 3`) kept band 28 with two deck runs each and ph0_offset_steps under 0.003.

Note that the row now holds the quad deck at the loop's operating frequency. A band one step off would still reach 3.2 GHz inside the window, so the band itself is held to the loop's by the shared calls, which tests/test_quad.py checks.
