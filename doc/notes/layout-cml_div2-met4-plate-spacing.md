# cml_div2: met4 too close to the capacitor top plates

## What failed

The first cml_div2 layout failed Magic DRC with met4.5b (109 places) and KLayout DRC with m4.5ab (4 places): met4 under 0.4 um from met4 wider than 3 um.

## Cause

The top plate of each cap_mim_m3_1 is a 10 um met4 square, so the wide-metal spacing of 0.4 um applies next to it, not the 0.3 um minimum. The ib line ran 0.35 um above the coupling capacitors, and the ckpi and ckni lines ran 0.35 um beside the decoupling capacitors.

## Fix

The ib line now runs 1.0 um above the coupling capacitors and the clock lines 1.0 um beside the decoupling capacitors. The wider gaps also cut the coupling of ckpi and ckni to ib and nb. In the extraction (`signoff run signoff/quadrature_divider.toml --only pex`, Magic on the drawn layout) ckpi carries 8.9 fF and ckni 8.7 fF of wiring to nets other than ckp and ckn, and each has a further 9.3 fF to its own clock input, in parallel with its coupling capacitor.
