# N-well short of its tap

## What failed

A pfet row with its n-well tap failed Magic DRC with diff/tap.10 (n-well overlap of n-tap under 0.18 um) in twenty places.

## Cause

The tap function returned its met1, drawn 0.04 um inside the tap diffusion, and the n-well was drawn 0.18 um around that met1, so it enclosed the diffusion by only 0.14 um.

## Fix

The tap's li and met1 now cover exactly the tap rectangle, so the rectangle that the function returns is the diffusion, and growing it by 0.18 um gives a legal n-well.
