# Settling run: the oscillator's tuning port on vctrl

The settling run keeps the bias, pfd, cp and lf as transistors and replaces the oscillator and dividers by a behavioural phase integrator. Its vctrl now carries everything that hangs on vctrl in `cells/pll.sp`:

- the vco cell, wired as in the pll, with its tank nodes held at the running tank common mode and its bank at the band of the run, so that the varactor wells, xrtune and xctune load vctrl and the vco's input diode loads ib_vco;
- vwin on vctrl;
- lock_win on UP and DN, with clr held low as in the transistor run.

The running common mode is the mean of ta and tb over the last 5 ns of the loop bench's warm-up, a 10 ns run of the whole pll deck from its operating point at the lock point. The bench runs the warm-up before the settling run and hands it on to the pre-roll search of the transistor run, which used to run it first.

## What failed

Without the tuning port the settling deck's filter was another filter. The bench fits R, C1 and C2 at vctrl in the settling deck itself, with ref and fb held low, a source holding vctrl at the start, and the AC sweep and fit that the characterisation uses on `benches/vctrl_impedance.sp` (`signoff sim` drivers of the loop bench's functions, schematic, commit 229832b).

| Corner | Deck | C2 at vctrl (pF) | Upper pole (MHz) | Largest difference from the top level |
|---|---|---|---|---|
| tt | top level | 0.931 | 5.36 | |
| tt | settling, before | 0.637 | 7.59 | 41.7 % |
| tt | settling, loaded | 0.970 | 5.17 | 4.2 % |
| ss_hot | top level | 0.991 | 4.37 | |
| ss_hot | settling, before | 0.680 | 6.18 | 41.3 % |
| ss_hot | settling, loaded | 1.009 | 4.30 | 1.8 % |
| ff_cold | top level | 0.888 | 6.62 | |
| ff_cold | settling, before | 0.587 | 9.66 | 45.9 % |
| ff_cold | settling, loaded | 0.957 | 6.20 | 7.7 % |

R and C1 agree within 0.7 % in every case. The loaded deck reads more C2 than the top level's bench, most at ff_cold, because the top level's bench holds the tank still at its operating point (about 0.9 V) while the settling deck holds it at the running common mode (1.05 to 1.20 V), where the accumulation varactors' wells see more capacitance.

The row settle_filter_match holds the largest difference of R, C1, C2, zero and upper pole at 10 % at every corner.

## Settling and cost

At tt the loaded and unloaded decks settle alike from 1 ns (0.88 us to within 10 ps, final error 7.5 and 7.6 ps, final vctrl 0.9189 V), because the settling is set by the loop gain and the zero, and C2 moves the upper pole only. The loaded deck reaches 1.51 V on vctrl against 1.53 V. The tuning port adds about 56 s of CPU to the settling run at tt (144 s against 88 s) and the AC fit a few seconds.

The first attempt at the AC fit kept the behavioural oscillator in the deck. Its phase node has no DC path but 1e15 ohm, so at ff_cold the operating point failed gmin and source stepping and ngspice fell back to a transient operating point that ran for minutes. The impedance deck now leaves the behavioural oscillator out (it draws no current from vctrl) and holds ref and fb low.
