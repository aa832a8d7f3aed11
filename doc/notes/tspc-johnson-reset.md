# Johnson counter reset state and self-correction

## What failed

The first plan for tspc_cnt8 chained four plain TSPC flops into a twisted ring, with one inverter in the feedback. A TSPC flop without an output inverter gives the inverse of its input at its third stage (x), and the reset pulls every x high. An enumeration of all 16 states of that ring showed two faults:

- the all-ones reset state is not one of the eight counting states, so the first output cycles after reset depend on which illegal cycle it falls into;
- the illegal states form their own cycle, so a counter upset by a supply glitch never returns to the count.

## Cause

With inverting flops the counting states alternate in polarity from stage to stage, and no single reset level lands on one of them. A Johnson ring of four stages has 16 states, and only 8 of them are counted. Without a correcting term the other 8 form a second ring.

## Fix

- Each flop drives the next through a minimum inverter, so the state bits q0 to q3 are the inverses of the x nodes and the reset state is 0000, which is in the count.
- The first flop's input is x3 AND (x2 OR q0), that is (not q3) AND (q0 OR not q2), built into its first stage. In the eight counting states this equals not q3.
- An enumeration of all 16 states shows one cycle of eight. Every illegal state joins it within five clock cycles.

The divider bench starts one counter in each of the eight illegal states (through .ic, with reset held off) and prints recovery_cycles, the number of clock cycles before the count is legal for good. It reads 4 at tt, ss_hot and ff_cold (schematic).
