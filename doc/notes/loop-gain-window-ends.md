# Loop gain too low at the window's ends with the measured pump gain

## What failed

With the pump's measured charge gain as the loop current, the sampled loop at icp code 3 and rsel code 3 misses the bandwidth row at ss_hot and ff_cold and the peaking row at ff_cold (model bench on schematic parameters, `signoff sim signoff/mercer_quad.toml model --corner CORNER`).

| Corner, point | Icp near lock | Kvco | Bandwidth | Peaking |
|---|---|---|---|---|
| ss_hot, band 13 at 1.255 V (window high) | 208.3 uA | 32.2 MHz/V | 1.71 MHz | 2.12 dB |
| ss_hot at -20 C, same point | 239.5 uA | 32.2 MHz/V | 1.95 MHz | 1.94 dB |
| ff_cold, band 49 at 0.545 V (window low) | 221.3 uA | 42.9 MHz/V | 1.94 MHz | 2.90 dB |
| ff_cold, band 49 at 1.345 V (window high) | 223.9 uA | 46.5 MHz/V | 2.09 MHz | 2.75 dB |
| ff_cold, band 60 at 1.041 V (lock, 97.5 MHz) | 223.1 uA | 53.1 MHz/V | 2.33 MHz | 2.54 dB |
| ff_cold, band 59 at 0.902 V (lock, 97.5 MHz) | 222.8 uA | 53.8 MHz/V | 2.36 MHz | 2.52 dB |

Every lock point holds Kvco between 53 and 71 MHz/V, inside the 40 to 75 MHz/V of its own row, and tt meets every row.

## Cause

The loop was sized for Icp 300 uA. The pump's charge gain near lock is 0.60 to 0.79 of its DC current, so the loop current is 206 to 223 uA at the three corners. At ff_cold the low passives also give R 25.7 kohm, so the zero at 0.68 MHz sits close to a crossover of 1.3 to 1.6 MHz, and the phase margin falls to 53 to 56 degrees. At ss_hot the band curve flattens above 1.2 V, and Kvco at the top of the window is half its value at mid-rail.

## Fix

The reset codes of the pump current and the zero resistor set the loop gain. From the parameters of the runs above, at the lock points and the window's ends and middle, with the pump gain taken as unchanged by the code (model, schematic):

| icp, rsel | tt bandwidth, peaking | ss_hot bandwidth, peaking | ff_cold bandwidth, peaking |
|---|---|---|---|
| 3, 3 (before) | 2.18 to 3.39 MHz, 2.17 dB | 1.71 to 3.55 MHz, 2.12 dB | 1.94 to 2.56 MHz, 2.90 dB |
| 3, 5 | 2.79 to 4.26 MHz, 1.57 dB | 2.19 to 4.31 MHz, 1.54 dB | 2.39 to 3.25 MHz, 2.08 dB |
| 4, 4 | 3.08 to 4.73 MHz, 1.59 dB | 2.43 to 4.79 MHz, 1.55 dB | 2.62 to 3.58 MHz, 2.13 dB |
| 4, 5 | 3.44 to 5.11 MHz, 1.53 dB | 2.71 to 5.08 MHz, 1.99 dB | 2.95 to 4.02 MHz, 1.83 dB |

LOOP's reset codes in pll_ctrl's register table are now icp 4 and rsel 4. Their bandwidth range sits nearest the geometric middle of 2 to 6 MHz, and the crossed-temperature figures at ss raise the bandwidth by about 14 %, which 4, 5 could not take. Every bench and the characterisation take the codes from the generated register table (`mercer.logic.loop_codes`), and the model has no code of its own, so the pump tables, the filter, the pump gain and the crossed figures are all measured at the codes that the logic drives after reset.

The pump gain did change with the codes. Read from the filter's voltages it fell at rsel 4, and the note on the pump gain read from the filter's voltages describes how the characterisation now integrates the pump's output current instead. With that, the charge gain near the zero rose by 17 to 21 % from the code-3 figures, where the DC current rose by 25 %.

## Result

Model on schematic parameters at icp 4 and rsel 4, at the lock points and the window's ends and middle (`signoff sim signoff/mercer_quad.toml model --corner CORNER`).

| Corner | pump_gain | Icp near lock | Bandwidth | Peaking, highest | Crossed bandwidth | Crossed peaking, highest |
|---|---|---|---|---|---|---|
| tt | 0.695 | 265 to 270 uA | 2.98 to 4.59 MHz | 1.68 dB | 3.10 to 4.77 MHz | 1.63 dB |
| ss_hot | 0.756 | 243 to 251 uA | 2.38 to 4.47 MHz | 1.62 dB | 2.85 to 5.19 MHz | 1.88 dB |
| ff_cold | 0.565 | 259 to 262 uA | 2.60 to 3.33 MHz | 2.24 dB | 3.35 to 4.30 MHz | 1.83 dB |

The bandwidth, peaking and crossed rows are met at every corner. The smallest margins are the window's high end at ss_hot (2.38 MHz, Kvco 32.9 MHz/V), the window's low end at ff_cold (2.24 dB) and ss_hot at -20 C (5.19 MHz, pump gain 0.901).

The loop bench at ff_cold at the new codes (`signoff sim signoff/mercer_quad.toml loop --corner ff_cold`, schematic) settles and locks on transistors (locked 1, 32 oscillator cycles in every divided cycle, drift 0.07 ps a cycle), and the model follows the 50 ps step within 2.07 % of it.
