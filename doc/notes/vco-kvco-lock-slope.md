# Oscillator: slope of the band curve at a lock point

The kvco_lock row takes Kvco at each lock point from the band curve that the characterisation reads on the vco bench's deck. Inside the window the curve has a point every 0.1 V, and `Parameters.kvco` interpolates the central differences of those points linearly to the lock point. So the figure is a secant over 0.2 V, blended between two grid points. At ss_hot the gain peaks near 0.7 V, and the steepest lock point (band 4 at 0.783 V for the 102.5 MHz reference) sits on the falling side of that peak. We checked whether the grid's figure is the local slope there.

## Method

Each band was read on the vco bench's deck (`mercer.bench.vco.simulate`, schematic, commit 8318733) at nine tuning voltages 25 mV apart, from 0.1 V below to 0.1 V above the lock point that the model bench printed, and at the four grid voltages around it. The local slope is the slope at the lock point of a parabola fitted to the nine points. The grid's figure is `Parameters.kvco` on the four grid points alone, which is what the characterisation would give from the same readings. Each set was run twice, with the points shared differently among the workers, so that each point started from a different predecessor.

| Corner, band, lock point | Local slope (MHz/V) | Grid's figure (MHz/V) | Grid against local |
|---|---|---|---|
| ss_hot, 4, 0.783 V, first run | 75.48 | 75.36 | -0.2 % |
| ss_hot, 4, 0.783 V, second run | 75.52 | 74.98 | -0.7 % |
| ss_hot, 11, 0.814 V | 71.76 | 71.37 | -0.5 % |
| tt, 19, 0.830 V, first run | 74.35 | 73.68 | -0.9 % |
| tt, 19, 0.830 V, second run | 74.25 | 73.99 | -0.4 % |

A reading moved by up to 0.1 MHz between the two runs. The secants of single 25 mV steps spread from 72.1 to 77.8 MHz/V on band 4 at ss_hot and from 72.1 to 78.5 MHz/V on band 19 at tt, far more than the curve bends across 0.2 V. The grid's figure at band 4 moved by 0.5 % between the two runs.

## Result

The grid reads 0.2 to 0.9 % below the local slope, inside about 1 %, and never above it. Points at +-25 mV around each lock point would not measure the slope better, because a central difference over 50 mV turns a reading scatter of about 0.05 MHz into about 2 % of Kvco. The characterisation is left as it is. The miss of kvco_lock at ss_hot (75.05 MHz/V in the .ci/run of 83a686c) is a real slope of the curve, and the local slope there is slightly higher still.

## Settled bank

The characterisation reads each point 6.1 ns after its start. The vco bench's own settling run reads the same start again 150 ns later. On those later readings the curve is steeper at the lock point, because the band moves up by more at high vctrl while the bank's plates settle (0.21 MHz at 0.655 V to 0.48 MHz at 0.955 V on band 4 at ss_hot).

| Corner, band | Local slope at 6.1 ns | Local slope at 156 ns | Grid's figure at 6.1 ns | Grid's figure at 156 ns |
|---|---|---|---|---|
| ss_hot, 4, at 0.783 V | 75.35 | 76.65 | 74.94 | 75.88 |
| tt, 19, at 0.830 V | 73.19 | 73.81 | 73.25 | 73.87 |

These come from `mercer.bench.vco.settle_readings` at each voltage (schematic, commit 8318733), with the local slope fitted to the points within 0.1 V of the lock point. In lock the bank has been still for microseconds, so Kvco at ss_hot's steepest lock point is about 1.3 to 1.7 % higher than the curve that the model takes. The cause of the vctrl-dependent drift was not looked into, and the characterisation still reads its curves at 6.1 ns.
