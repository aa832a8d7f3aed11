# Model ahead of the transistors on the phase step

## What failed

The loop bench compares the edge-by-edge model with the transistor loop on a 50 ps reference step. With the pump tables as its loop current, the model ran ahead of the transistors at every corner and missed the 20 % agreement row at ff_cold.

| Corner | Model error, DC tables | fb difference at the last edge, model against transistors |
|---|---|---|
| tt | 14.2 % | 47.9 against 41.1 ps |
| ss_hot | 9.0 % | 43.9 against 39.8 ps |
| ff_cold | 25.8 % | 47.3 against 34.5 ps |

## Cause

The pump delivers less net charge per second of skew near lock than its DC current, as the note on the pump gain near lock describes, so the loop gain near lock is lower than the tables give.

The pfdcp bench reads that charge from the filter voltages with the capacitors' nominal 10 pF and 0.38 pF, while the cap_mim_m3_1 corners move C1 to 10.26, 11.49 and 9.09 pF at tt, ss_hot and ff_cold (measured at vctrl). Its charge_gain_ua is therefore low by 15 % at ss_hot and high by 9 % at ff_cold. Taken with nominal capacitors the gain still left the model 12.4 % behind at ss_hot.

## Fix

The charge is now read from the pump's output current, not from the filter voltages, because the voltages read low at rsel 4 (see the note on the pump gain read low from the filter's voltages). The figures below are from the earlier method at icp 3 and rsel 3.

The parameters carry pump_gain, the net charge per second of skew within 10 ps of the zero over the mean of UP and DN at mid-rail. The characterisation measures it with two transients of the pfdcp deck at the zero-charge skew plus and minus 10 ps, and takes the charge with C1 as fitted to the impedance at vctrl and C2 scaled with it. The edge model scales every pump pulse by it, and the model bench takes Icp near lock as the mean of UP and DN times pump_gain. The tables keep the DC currents, which set the static error through the difference of UP and DN. A case file without pump_gain loads with 1.0.

| Corner | DC UP and DN at mid-rail | Charge gain near the zero | pump_gain |
|---|---|---|---|
| tt | 308.1, 308.4 uA | 221.8 uA | 0.719 |
| ss_hot | 262.2, 262.7 uA | 206.0 uA | 0.785 |
| ff_cold | 368.7, 368.9 uA | 222.9 uA | 0.604 |

Gains are from the model bench's characterisation (`signoff sim signoff/mercer_quad.toml model --corner CORNER`, MERCER_JOBS=2, schematic).

## Result

We ran the model again from the state that the loop bench recorded at each corner (its plain and stepped transistor runs, unchanged), with only pump_gain added to the parameters that run had characterised.

| Corner | Model error with pump_gain | fb difference at the last edge, model against transistors |
|---|---|---|
| tt | 4.7 % | 38.7 against 41.1 ps |
| ss_hot | 5.4 % | 37.1 against 39.8 ps |
| ff_cold | 0.8 % | 34.1 against 34.5 ps |

The loop bench measures the gain itself through the same characterisation, so its model_error_pct takes the gain on its next run.
