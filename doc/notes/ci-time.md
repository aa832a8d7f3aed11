# CI run time

## What is slow

The last whole `.ci/run` on a clean clone, on an idle machine of 8 cores, took 244.5 CPU-minutes (user 14,497 s), against the 200 that a two-core machine can run in its 120 minutes. The loop bench takes about 70 of them over the three corners, the model bench about 52, the power fault's rerun of the model bench at tt about 18, the pfdcp bench's twenty mismatch samples about 28 and the quad bench's twenty about 26.

We timed the two largest benches at tt on commit db76149 (`MERCER_JOBS=1 signoff sim signoff/mercer_quad.toml BENCH --corner tt --samples 0 -j 1`, schematic with the drawn cells' extraction, one ngspice run at a time). The machine was shared with six to eight other simulations, which makes a CPU-second here about 1.6 of the CI run's: the loop bench took 2212 CPU-seconds against 1365 in CI.

| Loop bench part, tt | CPU (s) | Share |
|---|---|---|
| characterisation (scope "loop") | 508 | 23 % |
| warm-up, 10 ns of the whole transistor loop | 55 | 2 % |
| settling deck, stopped at 1.4 us | 318 | 14 % |
| three pre-rolls of 15 ns | 241 | 11 % |
| plain and stepped transistor runs, 108 ns each | 1075 | 49 % |
| settling impedance and the model comparison | 4 | 0 % |

Inside the characterisation, the three pfdcp searches with their charge gains took 201 s, the divider chain 55 s, the lock_win bisection 33 s, the pump currents 18 s, the band search and curves 61 s and the filter and gain at the lock point 75 s.

The model bench at tt did not finish within its 25 minutes on that machine, so signoff stopped it in the characterisation. From the times of its run folders, the characterisation had taken about 1500 s by then: 295 s for the five pfdcp searches with their gains, 48 s for the divider chain, 26 s for lock_win, 228 s for the band search and curves, 69 s for the loaded points, and about 800 s for the charge gains at the five lock points and at the window points at -20 and at 100 C (twenty steps of two 57 ns transients, about 40 s a step, with the last point at 100 C still running). On a machine as loaded as this one the bench fails its time limit at tt, so its time matters beyond the CI total.

Every transistor deck here is set by the device evaluation of each Newton iteration. `rusage all` on 5 ns of the loop's transistor deck gives 21 s of the 28 s of transient time to loading the matrix and 2.5 s to factoring it, at 3.25 iterations a time point, and every time point is the 3.1 ps maximum step.

## What changed

- **KLU where a deck still used the default solver.** ngspice 45 here uses Sparse unless a deck asks for KLU: the loop's transistor deck took 42.9 CPU-seconds for 5 ns without `klu` and 33.1 s with it, with the same tank edges, vctrl and tail to every printed digit (factor time 6.9 s against 2.9 s). The divider's chain, recovery, window and release decks, the lock_win, pfdlock and vwin decks and the pump-current deck now take `klu`. The divider chain at tt went from 60.6 to 47.5 CPU-seconds and the pump currents from 19.8 to 17.1 s, the lock_win bisection from 31.2 to 30.2 s, with the same figures to every printed digit (fb delay, duty, margins and power, threshold and cell power, each UP and DN current).
- **Only the measured vectors saved.** A transient keeps every node and branch at every time point unless the deck names what to save. The pfdcp deck now saves vctrl, C1, the supply current, ref, fb, UP and DN (and the meter's current where the gain puts it in), the band deck the tank, the core current, vctrl and the tail, the quad deck its four phases, the supply and the seven measured currents, and the divider decks what they write. Each file and figure came out the same to every printed digit. A pfdcp search transient went from 12.3 to 11.4 CPU-seconds (mean of three alternating pairs), a batch of twelve band points from 35.2 to 32.6 s, and the quad deck from 23.7 and 26.2 s to 17.2 and 19.6 s (two alternating pairs, schematic). The charge-gain deck read the same charges, and its three pairs (32.9 and 34.0, 28.4 and 33.2, 30.1 and 21.5 s) were lost in the machine's noise.
- A test holds each of these save lists to the vectors that its measures read, so a measure added later on an unsaved vector fails in the tests and not after minutes of simulation.

## Tried and left out

- **Device bypass** (`.options bypass=1`) ran 5 ns of the loop's transistor deck in 27.0 instead of 33.1 CPU-seconds, but vctrl ended 69 mV lower and the tank 7.6 ps later, so it was not used anywhere.
- **KLU and a save list on the spur deck** left its search at 94.7 and 95.2 CPU-seconds with the same spur (-85.099 dBc, schematic, band 28 at 0.957 V from the loop bench's parameters), so the deck keeps its options.
- **A 6.2 ps maximum step on the loop's transistor runs** (fifty steps a tank period instead of a hundred). The whole loop bench at tt took 1543 CPU-seconds instead of 2212: the runs 649 instead of 1075 s, the pre-rolls 148 instead of 241 s and the warm-up 31 instead of 55 s. The trapezoidal rule runs the tank about 3 MHz slower at that step, so the pre-roll settled to vctrl 0.999 V instead of 0.955 V. tran_drift moved from -0.075 to -0.003 ps a cycle, but model_agreement moved from 2.18 to 4.56 %, more than a tenth of its 20 % margin, so the runs keep the 3.1 ps step. The unchanged settling deck took 318 s in the first run and 252 s in the second, which is the size of the machine's own spread between runs.
- **A 4.65 ps maximum step on the same runs** (about 67 steps a period), on commit b8ef610. The pre-roll settled to 0.973 V, tran_drift read +0.016 ps a cycle and model_agreement 3.45 %, inside a tenth of its margin but 58 % above the 3.1 ps figure, and every count read 32. The bench took 1400 CPU-seconds, but its unchanged settling deck took only 194 s in that run, so the machine was lighter and the runs' 693 s show no saving against the settling deck's time. The runs keep the 3.1 ps step.

## Results

| Bench at tt (signoff sim, MERCER_JOBS=1) | Before, db76149 | After | Figures |
|---|---|---|---|
| loop | 2212 CPU-s | not rerun on the final decks | see below |
| pfdcp | 363.6 CPU-s | 329.5 CPU-s | every printed figure the same |
| quad | 143.9 CPU-s (deck runs 58.6) | 139.5 CPU-s (deck runs 43.2) | every printed figure the same |

Before is a copy of commit db76149 with the same drawn cells, after is commit d6184c4, and each pair ran back to back. The quad bench's search and curve read 78.3 s before and 89.8 s after on decks that were 7 % faster alone, which again is the machine's spread, so only the deck runs are compared there.

The loop bench's characterisation on the final decks was part of both step trials above. Its own figures moved by under 0.2 % (settle_filter_difference_pct 3.4515 to 3.4518 %, settle_final_error_ps 7.993 to 7.978, settle_model_error_pct 17.185 to 17.186 %) in the 6.2 ps trial, and by under 0.05 % in the 4.65 ps trial (3.4512 %, 7.991 ps, 17.193 %). Those moves come from the warm-up's tank common mode, which each trial's step changed in its fifth digit.

## The whole run

We estimate the CI run from its own split and the shares measured above, because the shared machine spreads a whole bench by about 20 % from one run to the next.

| Part of the CI run | CPU-minutes before | Saved | How |
|---|---|---|---|
| loop bench, three corners | 70 | 1.1 | 1.6 % of the bench, all in its characterisation |
| model bench, three corners | 52 | 2.1 | about 4 %: the pfdcp searches, divider, pump currents and band points, none of the charge gains counted |
| power fault, model bench at tt | 18 | 0.7 | as the model bench |
| pfdcp mismatch samples | 28 | 2.3 | the bench's 9.4 %, less for the searches alone |
| quad mismatch samples | 26 | 3.4 | 26 % on the deck runs and 7.6 % on the band points, about 13 % of a sample |
| vco bench, block benches, other faults, drawn cells, tests | 50.5 | 2.5 | 7.6 % of the vco bench's points, the divider bench's decks |
| in all | 244.5 | about 12 | |

That leaves the whole run at about 232 CPU-minutes, and the flow and the C bring-up will add a few more, so the run is still over the 200 that a two-core machine can give. The one large cut found, the 6.2 ps step in the loop's transistor runs, would save about 17 more CPU-minutes over the three corners, but it moves model_agreement by more than a tenth of its margin.

## The whole run, measured again

The `.ci/run` of commit e865b44 on a clean clone (empty HOME, 8 cores, `/usr/bin/time -v`) exited 0 in 59 min 18 s and took 342 CPU-minutes (user 20,329 s, system 204 s). A loop bench at tt on four workers shared the machine for the first 16 minutes of that run, so both figures are somewhat high. The run holds parts that the 244.5 CPU-minute figure above did not have: the flow, the C bring-up, the failure cases in the model bench, the far-gain pulses of the loop bench and the settling deck loaded with the oscillator's tuning port.

| Stage | Wall | CPU, where a bench's part timers give it |
|---|---|---|
| tests, tables, drawn cells, quadrature_divider | 3 min | not split |
| mercer_quad spec group | 2745 s | loop 1770, 1706 and 1782 s (tt, ss_hot, ff_cold), model 1311, 1214 and 1227 s |
| mercer_quad faults | 616 s | the power fault's model bench at tt 997 s |

The times of the files in each run folder show the order in which signoff ran the benches, each with two workers (a third of the cores, the default of mercer/sim.py). The vco, pfdcp and quad benches with their forty mismatch samples ran first, from 20:28 to 20:50. The model and loop benches began only then and ran alone at the end, the model benches for 16 to 17 minutes and the loop benches for 23 to 24 minutes, so the machine was partly idle for the last eight minutes of the spec group. The wall time leaves under a minute to the 60 minutes on 8 cores, and the CPU time is 1.7 times the 200 CPU-minutes of a two-core machine.

The `.ci/run` of commit 6890423 (the pump of the crossing note's third attempt) ran on a clean clone with nothing else on the machine. It exited 0 in 55 min 28 s (spec group 2351 s, faults 766 s) and took 317 CPU-minutes (user 18,835 s, system 198 s).
