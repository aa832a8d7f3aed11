# cml2cmos: resistors too close to gates and taps

## What failed

The first cml2cmos layout failed Magic DRC with poly.9 (poly resistor to poly under 0.48 um) in eight places. With that mended, the next layout failed KLayout DRC with psdm.1 (psdm spacing under 0.38 um) at the bottom of the self-bias resistor.

## Cause

The load resistors started 0.6 um above the input pair's diffusion, but the gate fingers end 0.13 um beyond the diffusion, which left 0.47 um from resistor poly to gate poly. The self-bias resistor was moved down to the substrate tap so that its top end meets the first stage's pfet drain strap, and its psdm (0.11 um around the poly) came within 0.27 um of the tap's psdm.

## Fix

The load resistors start 0.7 um above the input pair's diffusion (0.57 um from the gate ends), and the self-bias resistor starts 0.8 um above the tap (0.56 um between the two psdm shapes).
