# pll_ctrl: BAND_FOUND lost across the pclk crossing

## What failed

In the logic bench every search locked on the right band (27 at 100 MHz, typed typical case), but BAND_FOUND read 0 and COUNT kept the count of the race before last.

## Cause

The race count and the chosen band shared one toggle into the pclk domain. The last race's count is captured one reference cycle before the band is chosen, so the toggle flipped twice within the two pclk cycles of its synchroniser, and pclk saw no change.

## Fix

Each result has its own toggle (count_toggle and band_toggle). Each flips at most once a race, about 530 reference cycles apart, so pclk always sees every change.
