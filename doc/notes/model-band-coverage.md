# Bands the logic's search can reach without a curve

## What failed

The characterisation gave a curve to the band that the project's search chooses for each reference and a reading to each band that search visits. pll_ctrl searches with counter races, not with frequencies, and in the model bench it raced and chose bands that the characterisation had not read. The model then raised on a band without a curve, so the lock time could not be measured.

## Cause

A race counts fb edges over 512 reference cycles, and its count is the band's frequency in counts rounded either way, depending on where fb stands against ref when the race starts. One count is 6.25 MHz at the oscillator against a band step of about 12.5 MHz.

- A trial band up to one count faster than the target can read 512 and be taken as slow, and the search then races the bands below it that the project's search never tries.
- The search ends on a pair of adjacent bands and keeps the faster unless the slower's count lies strictly nearer 512. With each count uncertain by one edge, both bands of the pair can be chosen over most of the step. At tt, ss_hot and ff_cold all three references had two bands that the logic can end on.

The model is deterministic, but which way a race reads depends on the oscillator phase that the whole run leads to, so it can't be known before the run.

## Fix

`character.race_paths` follows pll_ctrl's search decision by decision, taking each race both ways whenever its count can round either way, and returns every band raced and every band chosen. The characterisation reads every raced band at mid-rail and gives a curve to every band that can be chosen, and these are the bands in use at which the model bench prints bandwidth, peaking and Kvco. After the parameters are built, `check_search` runs the same walk on the final frequencies, with no margin, and fails the characterisation if a band raced has no reading or a band chosen has only one.

## The decks at ff_cold

The search reads the vco bench's deck, which costs a third of a loaded point. At ff_cold the loaded deck runs about 25 MHz faster than that deck at equal vctrl (under 1 MHz at tt), because the bank's bottom plates are still settling when either deck is read, as the note on the oscillator's frequency after a kicked start describes. A search on the bare deck chose bands two codes away from the loaded ones, and check_search caught it. The search therefore starts with one loaded point on band 32, its first trial, and shifts every reading by that point's offset. The offsets at the three lock points then differ from it by up to 2.4 MHz at ff_cold, so the walk during the search takes each race both ways within 2.5 MHz of a count boundary.
