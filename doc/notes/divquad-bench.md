# divquad bench

benches/divquad.sp judges the drawn cml_div2 and its six cml2cmos converters alone, for the drawn_quadrature row of the drawn blocks' configuration (signoff/quadrature_divider.toml). signoff simulates the cells' extraction once the layouts exist, and their schematics under `--schematic`.

## Drive

The coil model (2.0 nH times coil_l_scale, Q of 10 at 3.2 GHz, 40 fF each end) is resonated at 3.2 GHz by a capacitor on each end, and a 3.2 GHz sine current is driven into each end in antiphase. The divider's clock inputs then see the tank's impedance at the clock, 187 to 199 ohm a side, and the tank's capacitance at the harmonics of their own kickback. Before the transient, an AC analysis of the tank with all its loads sets the current, so each side swings 0.56 V at every corner. That is the smallest swing of the transistor tank in the quad bench (ss_hot), where the divider's amplitude margin is thinnest. 10 kohm resistors to 0.97 V hold the common mode.

The resonating capacitor is a plain bench element. In the product the tank's MIM bank moves 11 % with the kit's capacitor corner and the band search takes that out. A kit MIM capacitor of fixed size left this tank 48 degrees off resonance at ss_hot and ff_cold (131 and 128 ohm a side), so the tank would no longer look like the product's.

## Bias

The bias cell is not part of this configuration. A 20 uA reference runs into a 32/2 pfet diode like the bias cell's xmp1, and copies like xo_cml (20 uA) and xo_buf (six fingers, 120 uA) feed the ib of cml_div2 and the ib shared by the six converters. The tails see the bias cell's output impedance and headroom. The reference is the same at every corner, where the product's constant-gm core moves a little.

## Loads

The four spine converters drive the spine model, 50 ohm and 250 fF in three sections. The divider clock converter and the dummy converter each drive one inverter of the summed widths of the clock gates of tspc_div2 and retime_ff (4.5 um pfet and 3.36 um nfet at L 0.15) and 5 fF of wire, because those two cells are not part of this configuration.

## Window and figures

The run lasts 16 ns with method=trap and a 3.1 ps maximum step. The measurement is the quad bench's: ten periods of ph0 from 8 ns, every edge at the spine end, at half the supply.

| Figure | Definition |
|---|---|
| phase_error_deg | Printed four times. For ph90, ph180 and ph270, the magnitude of the mean delay of the rising edge after each ph0 rising edge, in degrees of the mean ph0 period, less 90, 180 or 270. For ph0, the magnitude of the mean of those three signed offsets. |
| duty_pct | Printed four times: mean high time over the mean period. |
| ph0_frequency_ghz | Frequency of ph0 over the window, 1.6 GHz when the divider divides. |

If any edge in the window is missing, neither phase_error_deg nor duty_pct is printed and the failed measure voids the run. The deck also echoes the tank's impedance and phase at 3.2 GHz and the tank's swing over the window, as checks rather than figures.

The measurement (benches/phases.inc, included inside the control block) is shared with the quad bench, and the spine model (benches/spine.inc) with every deck that loads the spines (quad, isf, vco_loaded and the loop's cells/pll.sp). signoff writes the included files into the divquad deck. The decks that the command benches write into their run folders find them through the sourcepath, which signoff's start-up file and the project's own both set to the project's root. Moving the spines and the measurement into these files left every printed figure of the quad bench at tt unchanged to the last digit (schematic, `signoff sim signoff/mercer_quad.toml quad --corner tt --samples 0`, on the same cells before and after).

## Results

Schematic, nominal devices, `signoff sim signoff/quadrature_divider.toml divquad --corner C --schematic`, about 10 s a corner:

| Corner | Tank a side | Swing a side (V) | ph0 (GHz) | phase_error_deg (ph0, ph90, ph180, ph270) | duty_pct (ph0, ph90, ph180, ph270) |
|---|---|---|---|---|---|
| tt | 193.4 ohm, -0.25 deg | 0.560 | 1.59991 | 0.003, 0.175, 0.004, 0.171 | 50.43, 50.45, 50.44, 50.42 |
| ss_hot | 199.4 ohm, -0.10 deg | 0.559 | 1.59996 | 0.032, 0.220, 0.048, 0.172 | 49.98, 49.99, 49.98, 49.98 |
| ff_cold | 187.4 ohm, -0.38 deg | 0.560 | 1.59985 | 0.057, 0.082, 0.085, 0.168 | 50.83, 50.89, 50.89, 50.83 |

## Amplitude margin

We ran the deck that signoff wrote for ss_hot (schematic) again in ngspice with a smaller swing:

| Swing a side (V) | ph0 (GHz) | Worst phase_error_deg | duty_pct |
|---|---|---|---|
| 0.35 | 1.59995 | 0.22 | 49.89 to 49.92 |
| 0.30 | 1.59999 | 0.25 | 49.84 to 49.85 |
| 0.25 | 1.59997 | 0.25 | 49.74 to 49.76 |
| 0.20 | 1.6489 | 1.08 | 45.85 to 49.29 |
| 0.15 | 3.24073 | 159.8 | 27.4 to 40.5 |

At 0.20 V the divider no longer divides cleanly, yet every phase error stays under 1.1 degrees, so the quadrature figures alone would pass it. ph0_frequency_ghz shows it. At ss_hot the divider divides down to 0.25 V, so 0.56 V a side leaves a margin of more than two in amplitude.

In the deck that signoff wrote for tt, a ph90 spine end held low and, separately, a swing of 0.02 V a side each left phase_error_deg and duty_pct unprinted, with a failed measure in the log.
