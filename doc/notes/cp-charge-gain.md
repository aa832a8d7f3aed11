# Pump gain near lock below its DC current

## What was found

The net charge that the pump delivers per ps of skew near the zero is about 0.7 of its DC current. The loop's gain near lock is that slope, while the plan and the pump tables take Icp from the DC currents.

| Corner | DC UP and DN, code 3 | Gain near zero, below and above | Ratio to DC | Gain out to 100 ps, below and above |
|---|---|---|---|---|
| tt | 308.1, 308.4 uA | 217.3, 215.1 uA | 0.70 | 173.4, 202.4 uA |
| ss_hot | 262.2, 262.7 uA | 186.2, 174.8 uA | 0.67 to 0.71 | 153.0, 162.9 uA |
| ff_cold | 368.7, 368.9 uA | 247.5, 245.0 uA | 0.66 to 0.67 | 196.5, 218.8 uA |

The gains are charge_gain_ua and charge_gain_far_ua of the pfdcp bench at mid-window (`signoff sim signoff/mercer_quad.toml pfdcp --corner CORNER --samples 0`, schematic with wire estimates), from the net charge per cycle 10 ps and 100 ps either side of the zero. "Below" means fb leading the zero, so DN is the longer pulse. Under 10 mismatch samples at tt the near gain read 194.6 to 221.3 uA.

## Checks

- A 0 V source in series with the pump output, integrated over two cycles, gave the same charge as the cap voltages to within 4 % (first-cut pfd, tt, +300 ps: 52.9 against 51.2 fC a cycle), so the charge is not lost in the filter's capacitance estimate.
- With the edges of the PFD unchanged, the near gain rose as the reset overlap shrank, from 173 uA at 419 ps to 215 uA at 211 ps and 272 uA at 181 ps (tt, pfdcp deck with the pfd variant). The note on the reset overlap has the variants.
- With 0 V sources at the cascode drains, the source and sink currents swing by several hundred uA at each switch edge, and the sink's drain node falls by over 200 mV while its switch pair turns over (pfdcp deck, tt, +40 ps, current pfd).

## Cause

Not separated. The loss scales with the charge, so it is a gain and not an offset. The evidence points at charge that the cascode drain nodes (pd and nd, several hundred fF of cascode and switch diffusion) exchange with vctrl and vx at the switch edges while vx is pulled away from vctrl by the pulse itself, and that charge returns to vx rather than to vctrl.

## What follows

- There is no dead zone. The gain near zero is higher than the gain out to 100 ps on both sides at every corner (pump_linearity, charge_gain_ratio of 1.06 to 1.26, and at least 0.96 under mismatch).
- The loop gain Icp R Kvco near lock is about 0.7 of the planned value at every corner. With the budgeted Kvco spread (x0.82 at its low end) this falls below the x0.62 that the design review allows, so the loop must be sized from the measured pump gain, or the pump must deliver its DC current.
- The model's pump tables hold DC currents. Its loop gain must take charge_gain_ua (or `mercer.bench.pfdcp.linearity`) rather than the tables, and the tables stay the source of the UP and DN difference.
