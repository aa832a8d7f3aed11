# Oscillator band plan

The oscillator is a complementary cross-coupled pair on the 2.0 nH coil. The NMOS pair (160/0.15) sits on a tail mirrored 128 to 1 from the ib diode, so the core draws 2.8 mA in oscillation (2.5 mA before the note on the tuning gain at the lock points), and the PMOS pair (250/0.15) returns to vdd. Both mirror devices sit on res_high_po source resistors, 58 ohm under the tail and 7.4 kohm under the diode, which keep the ratio and weaken the noise of the tail gate in the tail current (see the note on tail current noise). The tail gate is filtered by 2.0 Mohm into 3.6 pF, a pole of 12 to 21 kHz, and a bypass closes the filter while the sequencer holds the loop, so the gate settles within the warm-up (see the note on the tail gate filter). The tank capacitance comes from the core devices, a fixed 0.43 pF cap_mim_m3_1 across the tank, two pfet_01v8 varactors (45/0.5, gate on the tank, well on vctrl through the tuning node's 3 kohm and 0.1 pF, source and drain on vss) and a binary bank of 63 units of cap_mim_m3_1 (2.92 x 2.92 um, about 19 fF) a side. Each bit puts its units in series with an nfet switch between the two sides, 5 um of switch a unit. With the bit low, an inverter lifts both bottom plates to a divider near 0.6 vdd (81 and 101 kohm, held by 8 pF), which keeps the open switch off under the full tank swing without stressing its gate. Each plate is biased through one 56 kohm leg per unit, so every bit settles within a few nanoseconds and loses the same per unit, and the inverters are sized per unit with their wells on the divider (see the note on the settling of the bank's plate bias). A set bit adds capacitance, so code 0 is the fastest band.

## Results

All figures in this section are from the vco bench (`signoff sim signoff/mercer_quad.toml vco`), schematic, with the bias cell feeding ib and the CML divider loading the tank, on the first cell with 56 kohm for every bit. The figures of the cell with the settled bank are in the note on the settling of the bank's plate bias. Frequencies are in GHz at the ends of the window vdd/2 +- 0.4 V.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| window (V) | 0.500 to 1.300 | 0.455 to 1.255 | 0.545 to 1.345 |
| code 0 | 3.4621 to 3.5176 | 3.3145 to 3.3637 | 3.5941 to 3.6503 |
| code 63 | 2.8780 to 2.9174 | 2.6971 to 2.7306 | 3.0545 to 3.0960 |
| f_low_ghz (limit 3.12 at most) | 2.878 | 2.697 | 3.0545 |
| f_high_ghz (limit 3.28 at least) | 3.5176 | 3.3638 | 3.6503 |
| overlap_steps, worst pair (limit 0.3333) | 3.24 (31 to 32) | 2.34 (31 to 32) | 4.00 (7 to 8) |
| band step (MHz) | 6.89 to 12.46 | 7.08 to 13.49 | 6.62 to 11.09 |
| Kvco, all bands (MHz/V) | 39.2 to 74.3 | 23.8 to 71.3 | 47.8 to 73.4 |
| codes covering 3.12 to 3.28 GHz | 17 to 37 | 3 to 20 | 34 to 59 |
| Kvco, those codes (MHz/V) | 46.6 to 68.1 | 35.2 to 70.1 | 48.8 to 62.9 |
| amplitude_v, code 32 at vdd/2 (V, differential peak) | 1.231 | 1.122 | 1.335 |
| vco_power_mw | 4.52 | 4.24 | 5.12 |
| bench wall time, two ngspice processes (s) | 442 | 346 | 442 |

Kvco is the secant over each 0.2 V step of the window. The largest step of each corner falls on a carry of the low bits and the smallest between codes 62 and 63. The coverage margins are 2.1 % at ff_cold (code 63 against 3.12 GHz) and 2.6 % at ss_hot (code 0 against 3.28 GHz). The power at tt is 0.02 mW over the 4.5 mW budget, mostly the plate bias divider. The wall times were taken with other simulations sharing the machine.

## Full tuning curves

The band curves from 0 V to vdd in 0.1 V steps (`band_curve`) rise monotonically for a band in use at each corner (27 at tt, 12 at ss_hot, 46 at ff_cold), for code 63 at ss_hot and ff_cold and for code 0 at ss_hot. The gain peaks near the middle of the window, at 65.3 MHz/V for code 27 at tt, and falls to between 8 and 14 MHz/V near the rails. At ss_hot the peak moves down to 0.6 V (see the note on varactor linearity). The curves end on vdd, so at ss_hot the last step is 1.6 to 1.71 V.

## Start-up

From a differential kick of 10 mV the differential amplitude reaches 90 % of its final value within 1.8 ns at every corner (code 63 at the bottom of the window and code 0 at the top; dev run with the bench's deck, schematic). The bench itself starts from a kick of 0.4 V and measures over the last 12 whole periods of a 10 ns run, after checking that the amplitude has moved by under 3 % across them.

## Crossings of the corners

Codes 0 and 63 were run at both ends of the window at four crossings outside the locked corners (dev runs with the bench's deck, schematic, coil_l_scale following the passives). Frequencies in GHz:

| Crossing | code 0 | code 63 | core current (mA) |
|---|---|---|---|
| ss, 1.71 V, -20 C, res and cap high, coil 1.03 | 3.3847 to 3.4441 | 2.7122 to 2.7543 | 1.82 to 1.91 |
| ff, 1.71 V, 100 C, res and cap low, coil 0.97 | 3.5204 to 3.5710 | 3.0129 to 3.0499 | 3.18 to 3.32 |
| ss, 1.71 V, 100 C, res and cap low, coil 0.97 | 3.5248 to 3.5734 | 3.0228 to 3.0573 | 3.26 to 3.44 |
| ff, 1.89 V, -20 C, res and cap high, coil 1.03 | 3.3760 to 3.4348 | 2.7095 to 2.7506 | 1.95 to 1.99 |

Every crossing covers 3.12 to 3.28 GHz. The core current follows the constant-gm bias, which goes as the inverse square of the res_high_po sheet resistance, so it spans 1.8 to 3.4 mA across the crossings. The smallest amplitude was 0.83 V (code 63, ss at -20 C). Band overlap was not evaluated at the crossings, because only the end codes were run.

## Checks not run

Mismatch was not run. The bank's MIM units take one mismatch draw for each bit, sized for its area.
