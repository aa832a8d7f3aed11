# Transistor run: where pfd_en rises

## What failed

The first transistor run raised pfd_en at the end of a fixed 25 ns pre-roll and placed the first reference edge on the next fb edge, at 35.79 ns. The fb edge at 25.77 ns, 0.73 ns after pfd_en, reached the released pfd first. DN then stayed on for 10 ns until the first reference edge, and vctrl fell from 0.91 V to 0.01 V (loop deck, tt, schematic, plain run). Every count was still 32, and the correction sign still read right on the difference of the two runs, so only the waveform showed it.

## Fix

The pre-roll run now simulates 29 ns with pfd_en low. The first reference edge goes on the last fb edge that it shows, and pfd_en rises a quarter of a reference period before that edge. At that moment ref has not started and fb is in its low phase, so no fb edge can reach the pfd before the first reference edge. With the current cells the pre-roll shows fb at 25.782 ns, pfd_en rises at 23.28 ns, and the first pair of edges in the plain run is 2.7 ps apart (loop bench, tt, schematic).
