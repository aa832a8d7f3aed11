# cml_div2: nsdm gaps between neighbouring devices

## What failed

The first cml_div2 layout failed KLayout DRC with nsdm.1 (nsdm spacing under 0.38 um) in twelve places: between the devices of the track and hold row, between that row and the clock pair row, and between the bias diode and the two tails.

## Cause

Every MOSFET row of the shared device module carries its own nsdm, 0.125 um around its diffusion. The latch devices sit 0.5 um apart and the clock pair row 0.6 um below the track pairs, which leaves 0.25 to 0.35 um between the implant shapes.

## Fix

The script draws one nsdm over the clock pair, track pair and hold pair rows of each latch, and one over the tail row with the diode. The devices keep their spacing, so the clock and output nets keep their lengths. Magic and KLayout DRC are clean (`signoff run signoff/quadrature_divider.toml --only drc,lvs`, drawn layout).
