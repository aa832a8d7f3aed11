# Oscillator: tuning gain at the top of the window at ss_hot

## What fails

With the varactor gates on the tank and the wells on vctrl, the gain of every band falls toward the top of the tuning window at ss_hot. In the vco bench at ss_hot (signoff sim, schematic) the secant gains of code 32 are 60.6, 60.7, 50.0 and 31.6 MHz/V over the four 0.2 V steps of the window, and the lowest gain of any band is 23.8 MHz/V (code 63, 1.055 to 1.255 V). Over the bands that cover 3.12 to 3.28 GHz at that corner (codes 3 to 20) the gain spans 35.2 to 70.1 MHz/V, so the top of the window sits below the planned 40 MHz/V. At tt (codes 17 to 37) the same figure is 46.6 to 68.1 MHz/V and at ff_cold (codes 34 to 59) 48.8 to 62.9 MHz/V.

## Cause

The window is centred on vdd/2, but the varactor's bias is the tank common mode, vdd less the PMOS source-gate voltage. At 1.71 V and 100 C the common mode drops further than vdd/2 does, and the accumulation-to-depletion transition of the pfet moves with temperature as well, so the top of the window reaches deep depletion, where the capacitance flattens.

## Alternative tried

The varactors were AC-coupled to the tank through 1 pF of cap_mim_m3_1 a side, with their gates biased through 60 kohm from a res_high_po divider at 0.585 vdd, and widened to 58/0.5 to make up the coupling loss. Dev runs with codes 0, 32 and 63 at the three corners (bench deck, schematic, before the plate bias divider was added) gave:

| Corner | code 0 secant gains (MHz/V) | code 63 secant gains (MHz/V) |
|---|---|---|
| tt | 60.5 71.1 72.3 66.8 | 39.8 49.8 52.2 45.4 |
| ss_hot | 66.7 71.0 67.4 53.4 | 44.3 50.0 45.6 32.7 |
| ff_cold | 53.4 66.8 69.8 69.6 | 34.8 47.5 52.6 51.0 |

A divider at 0.64 vdd centred ss_hot instead but bent the bottom of the window at tt and ff_cold (27.4 MHz/V for code 63 at ff_cold). The coupled varactor moves the weak end from ss_hot to ff_cold rather than removing it, because the ratio of gains between code 0 and code 63 (about 1.45, from the cube of the frequency ratio) dominates the spread. It also adds two large capacitors, a divider and resistor noise on the varactor gates.

## Decision

The direct connection is kept. The weak top of the window at ss_hot is reported by the bench as kvco_min_mhz_v, and the loop model takes its gains from the measured curves at each corner, not from the plan.

The note on the tuning gain at the window's ends records three later attempts with two coupled slices, their figures at each corner, and why the direct connection is still kept.
