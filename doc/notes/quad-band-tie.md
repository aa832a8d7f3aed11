# quad bench: band choice on a near tie

## Failure

In the sign-off run of commit 8f16378 the project row quad_band read 0.523 step at ss_hot, against at most 0.5. ph0 ran at 1.59693 GHz on band 13, 6.1 MHz of tank frequency below 3.2 GHz with a band step of 11.7 MHz. Quadrature (0.48 degree) and duty cycle were met on that band. The row was 0.35 step at worst in the run before the cells were drawn.

## Cause

With the drawn divider and converters in the decks, 3.2 GHz at ss_hot lies almost midway between bands 12 and 13. The quad bench's own band search read band 12 at 3.20546 GHz and band 13 at 3.19476 GHz at mid-rail after its loaded-deck shift, 0.47 and 0.45 step from 3.2 GHz, and chose 13. The quad deck then ran band 13 0.9 MHz below the search's reading. The characterisation in the model and loop benches, which runs the same search after other decks, chose band 12 at the same corner. The oscillator's readings depend on the tail level that each run hands to the next (see the note on the vco bench window), so a tie of 0.02 step can fall either way.

## Status

Not mended. The row stands in signoff/pending with its figure. A search that gives the same reading whatever ran before it, or a quad deck that agrees with the search's loaded reading to well under 0.1 step, would settle the tie.
