# lock_win flagged the pfd's own reset overlap

## What failed

In lock the pfd holds UP and DN high together for its reset overlap, 435 to 465 ps at tt and 540 to 615 ps at ss_hot in the first cut. lock_win flagged UP or DN wider than its threshold (0.388 to 0.660 ns over corners), so a run of pfd driving lock_win at ss_hot with ref leading fb by 20 ps set wide in every cycle, and lock could never assert there. The lockwin bench drove single UP pulses and never saw it.

## Cause

Two faults added up.

- lock_win formed UP OR DN, so it measured the overlap plus the phase error, not the phase error.
- The overlap was about twice the planned 200 ps. The reset ran from the flop node through a nor with 1 um series pmos, three minimum inverters and a nand before the flops' own reset. Measured at tt (pfd loaded by the pump and lock_win, zero skew), the nor took 121 ps on the slow flop edge, the inverters and nand about 150 ps, and the flop's reset discharge and restoring pmos 117 ps.

## Fix

- lock_win now forms XNOR of UP and DN, with the complements from two minimum inverters inside the cell. The RC charges only while exactly one input is high, which is the phase error, and it is reset whenever the inputs agree. The RC and the threshold are unchanged, so a single UP or DN pulse sees the same threshold as before.
- The pfd's reset is one gate, rst = NOT((bu OR bd) AND en), with no delay chain. Its 3 um series pmos set the overlap.

We measured the overlap at tt for several reset paths (pfdcp deck with the pfd variant, zero skew, one transient each):

| Reset path | Overlap at tt |
|---|---|
| nor with 1 um pmos, three inverters, nand (first cut) | 419 ps |
| the same with one inverter | 351 ps |
| nor with 2 um pmos, one inverter of twice the width, nand | 289 ps |
| one gate, 2 um series pmos | 248 ps |
| one gate, 3 um series pmos (kept) | 211 ps |
| one gate, 4 um series pmos | 189 ps |
| one gate, 6 um series pmos | 181 ps |

The pump showed no dead zone at any of these widths. Its net charge per ps of skew near zero rose as the overlap shrank, from 173 uA at 419 ps to 215 uA at 211 ps and 272 uA at 181 ps (pfdcp deck, tt, source skews of -10 and +10 ps around the zero). We kept the 3 um pmos, the planned 200 ps at tt, which leaves 164 ps at ff_cold. The reset ends as soon as either flop is cleared, so a shorter overlap would also shorten the time the second flop has to clear.

## Results

All figures are from the schematic with wire estimates. The reset width is reset_width_ps of the pfdcp bench, the threshold is threshold_ns of the lockwin bench, and wide is read by the pfdlock bench (`signoff sim signoff/mercer_quad.toml BENCH --corner CORNER --samples 0`).

| Corner | Reset width, first cut | Reset width | Threshold | wide at fb +-100 ps | wide at fb +-1 ns |
|---|---|---|---|---|---|
| tt | 435 to 465 ps | 210.6 ps | 0.473 ns | 5.4e-7 vdd | 1.0 vdd |
| ss_hot | 540 to 615 ps | 271.5 ps | 0.624 ns | 5.7e-6 vdd | 1.0 vdd |
| ff_cold | not recorded | 164.3 ps | 0.372 ns | 2.3e-7 vdd | 1.0 vdd |

lock_win sees only the time UP and DN differ, and that time grows with the size of the skew. wide therefore stays clear at every skew between -100 and +100 ps when it is clear at both ends, which covers any static phase error the specification allows (50 ps) plus 50 ps either side, so the pfdlock bench needs no search.

The static phase error rows stay met with the shorter overlap and lock_win as a load on UP and DN (pfdcp bench, schematic):

| Run | Worst | Span | Worst before |
|---|---|---|---|
| tt | 11.5 ps | 11.8 ps | 14.3 ps |
| ss_hot | 17.2 ps | 15.7 ps | 22.6 ps |
| ff_cold | 14.8 ps | 16.9 ps | not recorded |
| tt, 10 mismatch samples | 47.0 ps (sample 1) | 11.9 to 29.7 ps | 29.9 ps |

The netlist now holds other devices, so each mismatch sample draws other values than before. Sample 1 reads -47.0 to -17.3 ps across the window. In one transient at its zero skew (0.9 V), vx sat 30.5 mV above vctrl (0.7 mV without mismatch), which is the pump's UP and DN difference described in the note on static phase error under mismatch, while the pfd's ref-to-UP and fb-to-DN delays and its pulse ends stayed within 2.5 ps of their values without mismatch.
