# Static phase error at the crossings

## What failed

On commit 8318733, with the mended pump, the pfdcp bench meets every row at three of the four crossings and misses static_phase_span with ss transistors and low passives (1.71 V, 100 C). There the signed error reads -10.46, +5.76, +15.89, +17.75 and +20.07 ps at vctrl 0.455, 0.655, 0.855, 1.055 and 1.255 V, so the span is 30.53 ps against at most 25. The worst error (20.07 ps), the charge gain and the linearity are met.

| Crossing | Worst error | Span | Charge gain | Linearity |
|---|---|---|---|---|
| ss, high passives, 1.71 V, -20 C (ss_hot at -20 C) | 33.39 ps | 18.43 ps | 0.621 to 0.912 | 1.063 |
| ff, low passives, 1.71 V, 100 C (ff_cold at 1.71 V and 100 C) | 12.48 ps | 21.04 ps | 0.731 to 0.903 | 1.134 |
| ff, high passives, 1.89 V, -20 C | 17.09 ps | 18.82 ps | 0.758 to 0.879 | 1.118 |
| ss, low passives, 1.71 V, 100 C | 20.07 ps | 30.53 ps | 0.568 to 0.869 | 1.121 |

Schematic with wire estimates, nominal devices, run by `make crossings SWEEP_JOBS=2` on commit 8318733 (runs/crossings.txt): the first two through `signoff sim signoff/mercer_quad.toml pfdcp --corner C --at ... --samples 0 -j 1` with MERCER_JOBS=2, the passives against transistors outside signoff through mercer/sim.py (see the note on the sweeps outside CI).

Before the pump was mended the same crossings missed more. On commit 39fcdd8 slow and cold read 87.69 ps and a span of 64.54 ps, and ss with low passives a span of 42.68 ps. On commit eda518a ss with low passives read a span of 30.18 ps and a charge gain of 0.525, under the 0.53 of pump_charge_gain. The mending (commit 3f88a6c, the note on the pump at the slow and cold crossing) brought slow and cold and the charge gain within their rows, and left the span with low passives where it was.

## Cause

The resistors set the miss, and the capacitors play almost no part. We ran the bench's search and its pump currents at ss_hot with the passives moved apart, outside signoff through mercer/sim.py (`mercer.bench.pfdcp`'s static_phase_error and pump_currents, MERCER_CORNER=ss_hot with MERCER_AT, MERCER_JOBS=2, schematic cells of commit 8318733, 4 min wall for the four runs).

| Passives | Signed error, 0.455 to 1.255 V | Span | DC UP current | UP less DN |
|---|---|---|---|---|
| res high, cap high (ss_hot) | -6.53, +6.96, +16.77, +16.58, +14.39 ps | 23.29 ps | 322.7 to 330.4 uA | +0.11 to -0.81 uA |
| res high, cap low | -5.47, +6.97, +16.96, +16.78, +13.88 ps | 22.43 ps | as above | as above |
| res low, cap high | -11.11, +5.65, +15.70, +17.58, +20.43 ps | 31.54 ps | 430.4 to 443.6 uA | +0.69 to -1.32 uA |
| res low, cap low | -10.46, +5.76, +15.89, +17.75, +20.07 ps | 30.53 ps | as above | as above |

The first row repeats, to the hundredth of a picosecond, the bench's figures at ss_hot through signoff in the note on the pump at the slow and cold crossing, and the last repeats the crossings record.

Low resistors raise the pump current by a third, because the bias sets it against a res_high_po resistor so that its product with the filter resistor holds. The switches and cascodes are the same, so the window's ends lose headroom. The replica loop still trims the DC currents to within 1.32 uA of each other. Between the window's ends their difference moves by 1.33 uA, against 0.48 uA with high resistors, which is worth about 4 ps more of span at the rule of 5 ps a microampere. The rest comes from the pump's output conductance before that loop responds.

We read that conductance on the bench's own pump deck with UP or DN held on at code 4: a 20 mV step of vctrl in 10 ps, and the current 0.3 ns later against the current before (probe deck outside the project, schematic cells of commit 8318733). The replica loop brings every change under 80 uS by 58 ns.

| Point | res high, cap high | res low, cap low |
|---|---|---|
| 1.255 V, UP source cascode | vds 140 mV, vdsat 130 mV | vds 107 mV, vdsat 152 mV |
| 1.255 V, UP change for the step | -380 uS | -755 uS |
| 0.455 V, UP switch drop | 149 mV | 222 mV |
| 0.455 V, UP change for the step | -27 uS | -239 uS |
| 0.455 V, DN change for the step | -8 uS | +97 uS |

At 1.255 V pd stands 120 mV above vctrl, so the UP source cascode leaves saturation and UP falls as vctrl rises. At 0.455 V the pmos half of the UP switch, with its source on pd near 0.68 V, carries almost none of UP, and the narrow nmos half with its source on vctrl carries it all with 222 mV across it, so UP there also falls as vctrl rises, and DN, whose sink cascode is left 77 mV above its vdsat, now rises with it.

The lead of each pulse steps vctrl by its charge over the fast capacitance, and the currents then flow together for the 270 ps of the reset width before the replica loop can respond. Where UP falls or DN rises with vctrl, that step moves the currents in the overlap so that a longer lead of the same side is needed, so the error moves away from zero whichever its sign. At 1.255 V UP leads (+20.07 ps) and at 0.455 V DN leads (-10.46 ps), and the larger conductances with low resistors carry both ends further out, which widens the span. In the window's middle (0.855 V) the conductances have the other sign and nearly the same size with both resistors, and so do the errors there.

As an estimate at 1.255 V, a 20 ps lead at 444 uA leaves about 23 mV on C2 (0.38 pF), and 755 uS times that step for 273 ps is 4.8 fC, or about 11 ps of lead. The same sum with high resistors gives about 4 ps, so the difference (about 7 ps) is near the 5.7 ps by which that point moved. The estimate leaves out the pump's own output capacitance and the filter resistor, and it was not confirmed with meters on each switch terminal, as the slow and cold case was.

## Attempts

Three attempts were made on the pump. Every bench figure below is the pfdcp bench's, on the schematic with wire estimates and nominal devices, at the four crossings and the three corners. Each attempt ran on the cells of its commit (the pump as changed, every other cell as on commit e865b44) as seven runs with MERCER_JOBS=2, three runs at a time on six cores:

- ss with low passives and ff with high passives outside signoff, by the crossings target's own step: `python -m mercer.sweeps passives --benches pfdcp --jobs 2 --place build/sweeps/NAME CROSSING` with ss_hot:res=low,cap=low and ff_cold:res=high,cap=high;
- `signoff sim signoff/mercer_quad.toml pfdcp --corner ss_hot --at temp=-20 --samples 0 -j 1` and `--corner ff_cold --at vdd=1.71 --at temp=100`;
- `signoff sim signoff/mercer_quad.toml pfdcp --corner C --samples 0 -j 1` for tt, ss_hot and ff_cold.

Wall and CPU times are each run's own, with its ngspice processes. The signed errors run from the window's low end to its high end (0.455 to 1.255 V at 1.71 V, 0.5 to 1.3 V at tt, 0.545 to 1.345 V at 1.89 V).

### Attempt 1: cascode bias resistor

With the pmos cascode bias resistor (xrbp) shortened from 24.33 to 19.5 um, which raises vbpc and the source drains, the UP source cascode at 1.255 V and low resistors read vds 141 mV against a vdsat of 146 mV, and its change for the step fell from 755 to 503 uS. The error there fell from +20.07 to +18.36 ps and the span from 30.53 to 29.05 ps, while the low end stayed at -10.68 ps. ss_hot read a span of 23.48 ps (23.29 before) and ss_hot at -20 C 15.86 ps (18.43 before), with its worst error 30.49 ps. These were the outside runs of the section on the cause, on a copy of the cell file with that one resistor changed (3.5 min wall). The low end did not move, so the span stayed 4 ps over the row.

### Attempt 2: cascodes, bias resistor and UP switch (commit 04aa993)

The sizes were chosen on DC operating points of the bench's own pump deck with UP or DN held on at code 4 (a probe deck outside the project, about 20 s a corner, some fifty corner runs in under 2 min wall and about 9 CPU-minutes).

| Devices | Commit e865b44 | Attempt 2 | Reason |
|---|---|---|---|
| UP source cascodes (xmpc0 to xmpc3, xmprc), reference cascode xmpprefc | 58 um a unit, 15.47 um | 78 um a unit, 20.8 um | 1.14 uA/um at 89 uA a unit, the density of ss_hot |
| DN sink cascodes (xmnc0 to xmnc3, xmnrc), reference cascode xmnrefc | 6 um a unit, 1.6 um | 8 um a unit, 2.13 um | 11 uA/um at 89 uA a unit, the density of ss_hot |
| xrbp | 24.33 um | 17 um | vbpc from 0.521 to 0.624 V with low resistors, so the cascodes keep their vds at the window's top |
| UP switch pmos half (xmpso, xmpsd, replica xmprs) | 24, 24, 4.8 um | 36, 36, 7.2 um | less drop at the window's top |
| UP switch nmos half (xmnso, xmnsd, replica xmprsn) | 4.8, 4.8, 0.96 um | 7.2, 7.2, 1.44 um | 0.6 of its former width, for more conduction at the low end |

With low resistors at 1.255 V the UP source cascode went from vds 107 mV against a vdsat of 152 mV to 194 against 126 mV, with the source itself at 180 against 129 mV. At 0.455 V the drop across the UP switch fell from 222 to 125 mV.

| Crossing or corner | Signed error | Span | Charge gain | Linearity, least | Wall, CPU |
|---|---|---|---|---|---|
| ss, low passives, 1.71 V, 100 C | -11.58, +4.60, +16.00, +14.70, +7.54 ps | 27.58 ps, missed | 0.552 to 0.843 | 1.120 | 150 s, 3.9 min |
| ss_hot at -20 C | +16.95, +49.85, +18.62, +22.10, +27.93 ps | 32.89 ps, missed | 0.657 to 0.894 | 1.050 | 167 s, 4.3 min |
| ff, high passives, 1.89 V, -20 C | -2.07, -1.21, +12.12, +16.79, +3.30 ps | 18.86 ps | 0.724 to 0.876 | 1.145 | 169 s, 4.2 min |
| ff_cold at 1.71 V and 100 C | -8.89, +2.69, +11.66, +5.85, -5.93 ps | 20.55 ps | 0.692 to 0.906 | 1.139 | 145 s, 3.6 min |
| tt | -2.92, +7.86, +14.11, +13.28, +1.79 ps | 17.03 ps | 0.670 to 0.861 | 1.118 | 148 s, 3.7 min |
| ss_hot | -7.11, +7.81, +17.77, +14.61, +2.91 ps | 24.88 ps | 0.641 to 0.906 | 1.128 | 137 s, 3.4 min |
| ff_cold | -2.22, -0.33, +13.38, +18.04, +7.41 ps | 20.26 ps | 0.684 to 0.798 | 1.130 | 181 s, 4.5 min |

The seven runs took 7 min 55 s wall and 27.6 CPU-minutes. The window's top came in (+7.54 ps at 1.255 V with low resistors), but the low end moved out to -11.58 ps, so the span missed by 2.6 ps. Slow and cold read +49.85 ps at 0.655 V, 0.15 ps inside static_phase_error, which is the case of the note on the pump at the slow and cold crossing coming back with the wider nmos half. ss_hot kept only 0.12 ps to the span row.

To see which change moved the low end, we ran the bench's own search (static_phase_error with the charge gain, one point a run) on copies of the pump cell of commit e865b44 with the changes taken apart, with ss transistors and low passives (MERCER_CORNER=ss_hot, MERCER_AT=res=low,cap=low, MERCER_NETLIST, MERCER_JOBS=1, a script outside the project, 15 to 45 s a point, at most six at once). That cell read -10.45 ps at 0.455 V there, against -10.46 ps in the crossings record.

| Changes on the cell of commit e865b44 | Signed error, 0.455 to 1.255 V | Span |
|---|---|---|
| none | -10.45 ps at 0.455 V | |
| cascodes | -4.52, +9.51, +18.85, +19.80, +21.87 ps | 26.39 ps |
| cascodes, xrbp 19.5 um | -4.94, +9.68, +18.73, +19.23, +19.81 ps | 24.75 ps |
| cascodes, xrbp 17 um | -5.36, +9.91, +18.88, +19.46, +19.41 ps | 24.82 ps |
| cascodes, xrbp 15 um | -5.96, +10.23, +19.26, +20.02, +19.77 ps | 25.98 ps |
| cascodes, xrbp 17 um, pmos half 36 um | -7.08, +7.70, +16.35, +13.89, +6.20 ps | 23.43 ps |
| cascodes, xrbp 17 um, nmos half 3.6 um | -0.93, +12.19, +18.85, +18.96, +18.70 ps | 19.89 ps |
| xrbp 17 um, pmos half 36 um, nmos half 7.2 um | -16.70 ps at 0.455 V | |
| cascodes, xrbp 17 um, pmos half 36 um, nmos half 3.6 um | -2.34, +10.03, +16.37, +13.44, +5.56 ps | 18.71 ps |
| cascodes, xrbp 17 um, pmos half 36 um, nmos half 4.2 um | -3.22, +8.84, +16.35, +13.65, +5.92 ps | 19.57 ps |

The wider cascodes alone bring the low end in from -10.45 to -4.52 ps. With them the DN sinks' drains stand 21 mV higher at 0.455 V (156 against 135 mV, under vdsats of 182 and 188 mV). Once the cascodes are wide, xrbp from 15 to 19.5 um moves the span by no more than 1.3 ps. The wider pmos half takes the top from +19.41 to +6.20 ps and costs the low end 1.7 ps. The nmos half acts against what we expected from its drop: at 0.6 of its former width the low end moves out (-16.70 ps without the wider cascodes), and at 0.3 it comes in to -0.93 ps. We have not found why. The channel charge that this half gives back to vctrl at each UP edge grows with its width and is one candidate, not checked. At 0.3 of the former width, slow and cold read a charge gain of 172 uA at 0.455 V, about 0.52 of the 330 uA DC current and under the 0.53 of pump_charge_gain, while 0.35 read 192 uA (0.58), so the third attempt takes 0.35.

### Attempt 3: nmos half at 0.35 (commit a171aeb)

Attempt 3 is attempt 2 with the UP switch's nmos half (xmnso, xmnsd and the replica's xmprsn) at 4.2, 4.2 and 0.84 um, 0.35 of its former width. Commit 4ace029 changes only the comments of that cell, which in a171aeb still gave the nmos half's share as 0.4.

| Crossing or corner | Signed error | Span | Charge gain | Linearity, least | Wall, CPU |
|---|---|---|---|---|---|
| ss, low passives, 1.71 V, 100 C | -3.22, +8.84, +16.35, +13.65, +5.92 ps | 19.57 ps | 0.576 to 0.885 | 1.141 | 136 s, 3.4 min |
| ss_hot at -20 C | +22.31, +19.86, +18.09, +21.24, +25.98 ps | 7.89 ps | 0.580 to 0.914 | 1.066 | 156 s, 3.9 min |
| ff, high passives, 1.89 V, -20 C | -0.21, +9.50, +16.59, +15.54, +1.67 ps | 16.80 ps | 0.725 to 0.885 | 1.148 | 171 s, 4.6 min |
| ff_cold at 1.71 V and 100 C | -5.47, +8.07, +12.97, +4.94, -7.44 ps | 20.42 ps | 0.718 to 0.914 | 1.157 | 148 s, 3.8 min |
| tt | +0.24, +7.96, +15.14, +12.19, +0.22 ps | 14.92 ps | 0.711 to 0.872 | 1.137 | 143 s, 3.8 min |
| ss_hot | -2.86, +10.08, +18.20, +13.33, +1.06 ps | 21.06 ps | 0.653 to 0.927 | 1.117 | 128 s, 3.2 min |
| ff_cold | +0.06, +9.35, +17.33, +17.01, +6.06 ps | 17.27 ps | 0.749 to 0.818 | 1.148 | 165 s, 4.2 min |

The seven runs took 7 min 29 s wall and 26.9 CPU-minutes, and every pfdcp row on nominal devices is met at the four crossings and the three corners. Against the same pump before the attempts (the crossings record and the note on the pump at the slow and cold crossing, commits 8318733 and 3f88a6c) the span falls at every corner and crossing (at ff_cold at 1.71 V and 100 C only from 21.04 to 20.42 ps), the worst error at slow and cold falls from 33.4 to 26.0 ps, and the charge gain at slow and cold rises at 1.255 V from 0.621 to 0.702. The margins that shrink are the charge gain at ss_hot in the window's middle (0.927 against 0.920, under the 0.95 of the row) and at slow and cold at 0.455 V (0.580 against 0.668, over the 0.53). The reset width (165 to 273 ps) and the pfd and cp power (1.13 to 1.70 mW) are as before.

## Status

Attempt 3 is the pump's design from commit 6890423. The .ci/run of that commit on a clean clone (55 min 28 s wall on 8 cores, 317 CPU-minutes) met every row of the specification at every corner, crossed_bandwidth included at 2.132 MHz at ss_hot (3.31 to 5.44 MHz at tt and 3.91 to 5.61 MHz at ff_cold), with static_phase_span 14.92, 21.06 and 17.27 ps at tt, ss_hot and ff_cold. The model bench at ss_hot on attempt 3's cell, before it was adopted, read crossed_bandwidth 2.109 MHz (signoff sim, MERCER_JOBS=8, commit 4ace029, 406 s wall, 975 CPU-seconds). make crossings has not been run on this pump, so corner_crossings stays in signoff/pending with the pfdcp figures of the crossings above.
