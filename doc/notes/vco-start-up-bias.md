# Oscillator frequency after a kicked start

## What failed

The vco bench and the first cut of the characterisation started the tank with a kick of 0.2 V a side from vdd/2 and read it within 10 ns. The frequency they read depended on the kick and was still rising at the end of the run. In a long run of the vco bench's deck (`benches/vco_bands.sp` as it stood, tt, schematic, vtune 0.9 V through 4 kohm, 300 ns) the frequency kept rising for the whole run:

| Time (ns) | Band 27 (GHz) | Band 0 (GHz) |
|---|---|---|
| 20 | 3.2022 | 3.4921 |
| 60 | 3.2061 | 3.4966 |
| 140 | 3.2109 | 3.5030 |
| 280 | 3.2144 | 3.5068 |

With the loaded deck (tt, band 27, vctrl preset 0.9 V) kicks of 0.1, 0.2 and 0.3 V a side gave 3.1974, 3.2031 and 3.2075 GHz between 5 and 6.5 ns. At ff_cold the operating point converges only through the transient fallback, which did not keep the kicked tank nodes, so the tank grew from the small offset left. In a 5.5 ns version of the vco bench, 12 of the 320 points, all in bands 36 and up, had not settled, and the bench failed its band order check after band 59.

## Cause

The vco tail node sits at about 0.39 V at the operating point and at 0.52 to 0.61 V while the tank runs. When the tank starts, the tail node jumps, and the gate-drain capacitance of the 456 um tail device carries the step onto the tail gate, whose filter (31 kohm into 1.8 pF and the tail's own gate) takes over 100 ns to bring it back. A few millivolts on that gate move the tail current and the amplitude, and with them the varactors' mean capacitance. A kick from vdd/2 also moves the tank's common mode, and the bank plate bias and the ib node of cml_div2 settle over tens of nanoseconds after it.

The chip itself is not affected: its oscillator starts once at power-up and runs for about a microsecond before the first race of the band search.

## Fix

The vco bench, the loaded deck and the quad deck now start the tank from its operating common mode with a 10 mV kick, with the tail node preset to its running level. The level is handed from each run to the next. A batch of runs begins with the operating point and two short runs that only find the tail level, and a band search or quad run takes the level from the search's run of the band before. Each point is read over the last 4 periods between 4.5 and 6.3 ns. A point whose amplitude moves by more than 3 % or whose frequency moves by more than 1 MHz between the two halves of those periods runs again to 12 ns, and a point that fails twice fails the bench.

With this start the frequency no longer depends on the kick. At ff_cold band 63 at 0.545 V read 3.05267, 3.05270 and 3.05270 GHz with kicks of 0.01, 0.1 and 0.3 V (vco bench deck, dev runs). In a 24 ns run of the loaded deck at ff_cold (band 45, vctrl preset 0.9 V) the tail held within 0.6 mV, and the frequency moved only as vctrl did, at 58 MHz/V. At tt, band 27 at 0.9 V now reads 3.2171 GHz, close to the value the 300 ns run was heading for. The new start reads the oscillator 10 to 25 MHz faster than the old one, so every corner now picks a band one to three codes higher.

## What remains

The start does not settle the bias of the bank's bottom plates. A band whose set bits sit next to open ones still drifts after the tail has settled. At ff_cold band 8 at 0.945 V read 3.5306 GHz at 5 ns and 3.5550 GHz at 160 ns, still rising by about 1.7 MHz in 27 ns, while band 7 held 3.5718 GHz from 27 ns on (vco bench deck, dev runs of 200 ns). The vco bench reads the step from band 7 to band 8 as 40.5 MHz at ff_cold, and band_overlap there falls to 0.35 step on that pair, against about 12 MHz and three steps once band 8 has settled. The row is met, but only because the short reading errs on the side of a smaller overlap. A shorter time constant on the bottom-plate bias in the vco cell would remove this, and so would runs of several hundred nanoseconds, which the benches cannot afford.

Most of that drift came from the deck's start, not the bank. At ff_cold the operating point lost the `.ic` lines, so the tank and tail started cold and kicked the tail's gate filter (see the note on the lost start at ff_cold). The bank's bias now settles within a few nanoseconds of a start and of a code change (see the note on the settling of the bank's plate bias), and the vco bench reads bands 7 and 8 and the carry pair nearest 3.2 GHz again 150 ns later.
