# Transistor run: counting at an fb edge that sits on a tank edge

## What failed

At ss_hot the first transistor runs printed tran_count = 33 for the divided cycle from 15.848 to 25.874 ns, in both the plain and the stepped run (loop bench, ss_hot, schematic). That cycle spans 32.013 tank periods. The delay from a tank edge through cml_div2, the clock converter and retime_ff to fb was within 1 to 3 ps of a whole number of tank periods there, so each fb edge sat next to a tank zero crossing. A shift of 3.4 ps in one fb edge, once pfd_en had risen, moved a tank crossing (25.8730 ns) inside the window that ends at fb (25.8739 ns).

## Cause

Counting tank crossings from one fb edge to the next assumed that the fb edge lies well away from a tank edge. Because the divider is synchronous to the tank, the phase of fb within the tank cycle is fixed by the delays and can fall anywhere, including on a crossing.

## Fix

counts_per_cycle now finds the mean phase of the fb edges within the tank cycle and moves every window boundary by one common fraction of the local tank period, so the boundaries sit half a period away from the tank edges. A common shift cannot hide a lost or extra tank cycle, which still adds or removes a whole period. The same records then count 32 in every cycle at ss_hot and tt, and a test holds edges jittered by 2 ps around tank edges to 64 per cycle of a divide-by-64.
