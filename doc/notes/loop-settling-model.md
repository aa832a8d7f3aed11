# Model against the settling run

The loop bench compares the edge model with the settling run over the whole settling. The model starts from the settling run's preset state: the band of the run, vctrl and C1 at the characterised lock point, and the first fb - ref error that the run shows at its first reference edge (1 ns plus a few ps). It then runs one reference cycle for each cycle of the run's record, which goes from the first reference edge until the run stops, at least twenty cycles after it has settled. The figure is the largest gap between the two errors at any reference edge, as a share of the run's first error (settle_model_error_pct). The ten-cycle 50 ps step of the whole transistor deck (model_agreement) stays as it was.

The bench also fits the loop gain. A scale on the model's pump charge (gain_scale of model.edges.settling) is searched by a golden section from 0.5 to 2 in 16 trials, which leaves the ratio within 0.2 %, and the scale with the smallest gap is printed as settle_fit_gain_ratio with its gap. The gaps at the model's own gain times 1.25 and 0.8, and the smaller gap a quarter either side of the fitted ratio (settle_fit_off_error_pct), are printed beside it.

## The limit

The ten-cycle step sees mostly the proportional path, so a loop gain off by 30 % moves it by 17 to 19 % of the step. The whole settling from 1 ns sees the integral path and the damping as well. To find where a limit separates a right loop gain from a wrong one, we ran the model against the settling records of the three corners at many scales (loop bench's functions on its characterisation, schematic, commit 229832b). The gap left at the fitted ratio is what a model with the right loop gain leaves; it holds the parts that no gain can fit, mostly the pump's charge gain falling with vctrl (below). The gaps a quarter either side of the fit are what a loop gain off by 25 % gives.

| Corner | Fitted ratio | Gap at the fit | At the fit x 0.8 | At the fit x 1.25 | Model against itself, x 0.8 and x 1.25 |
|---|---|---|---|---|---|
| tt | 0.785 | 5.43 % | 9.67 % | 14.07 % | 9.5 %, 8.6 % |
| ss_hot | 0.738 | 4.44 % | 8.81 % | 12.66 % | 9.2 %, 8.2 % |
| ff_cold | 0.909 | 4.63 % | 7.54 % | 13.33 % | 10.5 %, 9.9 % |
| tt, pump gain against vctrl | 0.854 | 2.99 % | 7.38 % | 8.85 % | |
| ss_hot, pump gain against vctrl | 0.885 | 1.85 % | 6.50 % | 7.46 % | |
| ff_cold, pump gain against vctrl | 0.820 | 3.39 % | 7.66 % | 10.19 % | |

The last three rows take the pump's charge gain as a table against vctrl (below). A loop gain too low is the harder case, because the slower loop is also better damped. Every gap at the fit lies at or under 5.43 %, and every gap a quarter off lies at or above 6.50 %, so the row settle_model_agreement holds the gap at 6 %. The margins are about half a point on either side, and the test on the recorded case at tt shows both sides.

## What failed

The model as it stands misses the row at every corner:

| Corner | Gap at the model's gain | x 1.25 | x 0.8 | Fitted ratio |
|---|---|---|---|---|
| tt | 14.69 % | 20.29 % | 6.23 % | 0.785 |
| ss_hot | 15.24 % | 20.42 % | 7.51 % | 0.738 |
| ff_cold | 7.84 % | 16.87 % | 5.76 % | 0.909 |

Its loop gain over the settling is 10 to 36 % above the transistors'. The model is faster from the start: at tt the error falls by 49, 73, 85 and 90 ps in the first four cycles where the settling run falls by 47, 64, 70 and 73 ps, and it crosses zero three cycles earlier.

## Cause

The model takes the pump's charge gain near lock at mid-rail (0.694 at tt) and applies it at every vctrl. The 1 ns start drives vctrl on C2 to 1.51 V at tt, 1.38 V at ss_hot and 1.63 V at ff_cold, well above the window's high end, where the charge gain falls. The characterisation's charge-gain measurement rerun at other points of vctrl (character.charge_gain at the loop's codes) reads at tt:

| vctrl (V) | 0.5 | 0.7 | 0.9 | 1.1 | 1.2 | 1.3 | 1.4 | 1.5 | 1.6 |
|---|---|---|---|---|---|---|---|---|---|
| charge gain | 0.688 | 0.656 | 0.694 | 0.762 | 0.657 | 0.624 | 0.529 | 0.388 | 0.267 |

At ss_hot it falls from 0.798 at 0.9 V to 0.372 at 1.4 V. This is the fault of the design review's DR-19, seen here in the settling.

## Attempts

The pump gain is used on one line of the model's Loop, which is being changed elsewhere to take a table against vctrl, so each attempt below ran as a patch of the model in a driver outside the project's code, against the settling records above.

| Attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1. model as it stands | 14.69 % | 15.24 % | 7.84 % |
| 2. charge gain as a table against vctrl, from the nine points above at each corner | 7.22 % | 4.97 % | 9.49 % |
| 3. as 2, with R, C1 and C2 from the settling deck's own fit | 7.09 % | 4.85 % | 9.35 % |

With the table the fitted ratio is still 0.83 to 0.89, so a share of the excess gain is not explained by the charge gain near lock. The table at ff_cold reads 0.552 at 0.9 V between 0.695 and 0.748 on either side, so its points are not smooth enough to judge there. The row stays unmet and is listed in signoff/pending with the figures of the loop bench's runs.
