# Hand-run decks disagreed with the bench

## What failed

A pump tuned in hand-run ngspice decks gave Icp = 320 uA and 1.4 fC of net charge per cycle at mid-window, while the same cells in the pfdcp bench gave Icp = 277 uA and 3.3 fC (tt, schematic).

## Cause

The bench runs ngspice through mercer.sim, which sets the project's .spiceinit (`ngbehavior=hsa` among others). The hand-run decks used ngspice's defaults. The kit's devices simulate differently under the two settings, by several percent in drain current.

## Fix

Every design run of these blocks now sets SPICE_USERINIT_DIR to build/work/spiceinit, the folder that mercer.sim writes. The unit sink was resized to 15.2 um so that code 3 gives 303 uA under those settings.
