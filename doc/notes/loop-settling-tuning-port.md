# Settling run: the oscillator's tuning port on vctrl

The settling run keeps the bias, pfd, cp and lf as transistors and replaces the oscillator and dividers by a behavioural phase integrator. Its vctrl now carries everything that hangs on vctrl in `cells/pll.sp`:

- the vco cell, wired as in the pll, with its tank nodes held at the running tank common mode and its bank at the band of the run, so that the varactor wells, xrtune and xctune load vctrl and the vco's input diode loads ib_vco;
- vwin on vctrl;
- lock_win on UP and DN, with clr held low as in the transistor run.

The running common mode is the mean of ta and tb over the last 5 ns of the loop bench's warm-up, a 10 ns run of the whole pll deck from its operating point at the lock point. The bench runs the warm-up before the settling run and hands it on to the pre-roll search of the transistor run, which used to run it first.

## What failed

Without the tuning port the settling deck's filter was another filter. The bench fits R, C1 and C2 at vctrl in the settling deck itself, with ref and fb held low, a source holding vctrl at the start, and the AC sweep and fit that the characterisation uses on `benches/vctrl_impedance.sp`. We first ran the loop bench's functions after the characterisation at each corner, with the deck as it was and with the tuning port (schematic, drawn cells from their schematics, commit 229832b):

| Corner | Deck | C2 at vctrl (pF) | Upper pole (MHz) | Largest difference from the top level |
|---|---|---|---|---|
| tt | top level | 0.931 | 5.36 | |
| tt | settling, as it was | 0.637 | 7.59 | 41.7 % |
| tt | settling, with the tuning port | 0.970 | 5.17 | 4.1 % |
| ss_hot | top level | 0.991 | 4.37 | |
| ss_hot | settling, as it was | 0.680 | 6.18 | 41.3 % |
| ss_hot | settling, with the tuning port | 1.009 | 4.30 | 1.8 % |
| ff_cold | top level | 0.888 | 6.62 | |
| ff_cold | settling, as it was | 0.587 | 9.66 | 45.9 % |
| ff_cold | settling, with the tuning port | 0.957 | 6.20 | 7.7 % |

R and C1 agree within 0.7 % in every case, so the largest difference is C2's or the pole's.

The loop bench itself (`signoff sim signoff/mercer_quad.toml loop --corner CORNER`, commit 229832b, schematic with the drawn cells' extraction) prints:

| Corner | Top level C2, pole | Settling deck C2, pole | settle_filter_difference_pct |
|---|---|---|---|
| tt | 0.938 pF, 5.34 MHz | 0.981 pF, 5.13 MHz | 4.61 % |
| ss_hot | 0.994 pF, 4.38 MHz | 1.016 pF, 4.29 MHz | 2.22 % |
| ff_cold | 0.901 pF, 6.54 MHz | 0.977 pF, 6.10 MHz | 8.40 % |

The loaded deck reads more C2 than the top level's bench, most at ff_cold, because the top level's bench holds the tank still at its operating point (about 0.9 V) while the settling deck holds it at the running common mode (1.12 V at tt, 1.05 V at ss_hot, 1.20 V at ff_cold), where the accumulation varactors' wells see more capacitance. The row settle_filter_match holds the largest difference of R, C1, C2, zero and upper pole at 10 % at every corner. The deck as it was read 41 to 46 % there.

## Settling and cost

At tt both decks settle from 1 ns to within 10 ps in 0.88 us (final error 7.5 and 7.6 ps, final vctrl 0.9189 V, loop bench's functions after the characterisation, schematic, band 29), because the settling time is set by the loop gain and the zero. The loaded deck undershoots to -159 ps where the deck without the tuning port reached -122 ps, because its upper pole lies at 5.2 MHz instead of 7.6 MHz and its phase margin is smaller. Its vctrl reaches 1.51 V against 1.53 V. Run side by side on one machine, the loaded settling run took 81 s of CPU and the one without the tuning port 45 s. The AC fit takes 2 to 4 s.

The loop bench at each corner (commit 229832b, rerun on 62020a3 with the same figures, schematic with the drawn cells' extraction, two ngspice runs at a time, times of the second runs):

| Corner | Band | Settled in | Final error | vctrl range | Settling run, CPU | Bench, wall and CPU |
|---|---|---|---|---|---|---|
| tt | 28 | 0.87 us | 5.93 ps | 0.792 to 1.499 V | 114 s | 7.1 min, 10.2 min |
| ss_hot | 12 | 0.97 us | 3.08 ps | 0.682 to 1.351 V | 114 s | 7.6 min, 10.6 min |
| ff_cold | 47 | 0.76 us | 0.96 ps | 0.786 to 1.617 V | 113 s | 9.0 min, 13.3 min |

The two transistor runs take 265 to 423 s of CPU of each bench, and the characterisation 100 to 137 s.

The first attempt at the AC fit kept the behavioural oscillator in the deck. Its phase node has no DC path but 1e15 ohm, so at ff_cold the operating point failed gmin and source stepping and ngspice fell back to a transient operating point that ran for minutes. The impedance deck now leaves the behavioural oscillator out (it draws no current from vctrl) and holds ref and fb low.
