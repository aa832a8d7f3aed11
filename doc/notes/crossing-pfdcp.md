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

## Status

One probe tried the top end alone and was not kept. With the pmos cascode bias resistor (xrbp) shortened from 24.33 to 19.5 um, so that the source drains sit lower, the UP source cascode at 1.255 V and low resistors read vds 141 mV against a vdsat of 146 mV, and its change for the step fell from 755 to 503 uS. The error there fell from +20.07 to +18.36 ps and the span from 30.53 to 29.05 ps, while the low end stayed at -10.68 ps. ss_hot read a span of 23.48 ps (23.29 before) and ss_hot at -20 C 15.86 ps (18.43 before), with its worst error 30.49 ps. These were the outside runs above, on a copy of the cell file with that one resistor changed (3.5 min wall). The low end follows the nmos half of the UP switch and the DN sink's headroom, which this resistor does not move, so the span stays 4 ps over the row.

The pump is not mended. A fix would give the UP source cascode more headroom at the window's top and the UP switch more width in its nmos half at the bottom, at a current a third above the one the pump was sized for. That half was narrowed for the slow and cold crossing, and either change moves the currents and the charge gain at every corner, where ss_hot keeps only 1.7 ps to the span row, and would call for the pfdcp bench at the three corners, its mismatch runs and the loop and model benches, which read the pump's gain. The case stays in signoff/pending under corner_crossings with its figure.
