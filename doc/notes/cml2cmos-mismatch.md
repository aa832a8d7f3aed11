# cml2cmos: delay mismatch of the self-biased inverter

## Failure

The first converter had a 300 uA differential stage with 1.5 kohm loads (0.45 V swing), a 0.1 pF coupling capacitor, and a self-biased inverter of 2 um nfet and 4.5 um pfet. In benches/quad.sp at tt with the kit's mismatch (six samples, seeds 1 to 6, run outside signoff) the phase errors of ph90, ph180 and ph270 against ph0 had an rms of 3.8 degrees and reached 6.9 degrees. The quadrature row allows 4 degrees on the worst of 20 samples.

## Cause

The divider itself was not the source: in the worst sample, Q trailed I by 89.86 degrees and I was at 50.02 % duty. Splitting the converter delay stage by stage showed that the self-biased inverter and the stage after it varied by 8 and 5 ps between converters.

The inverter only saw 0.26 V either side of its trip point, so it switched with a small overdrive. Its pull-down current then moves by about twice the VT offset over the overdrive, near 5 % for a 2 um by 0.15 um nfet (6 mV sigma from the kit's 3.4 mV um), and its slow output edge carried that into the next stage. The self-bias loop corrects a shifted trip point but not a weak or strong pull.

## Fix

- The differential stage swings 1 V (400 uA into 2.5 kohm), so the inverter input moves about 0.45 V either side of its trip point.
- The self-biased inverter is 8 um and 18 um (3.1 and 3.6 mV sigma VT), behind a 0.2 pF coupling capacitor.
- The feedback resistor is 8 kohm, so the trip-point loop settles in about 1 ns. With 30 kohm the bench at ss_hot still drifted by 0.3 degrees between a window at 6 ns and one at 12 ns.

With these sizes the same bench at tt over 20 samples (seeds 1 to 20, run outside signoff) gives phase errors with an rms of 0.76 degrees and a worst value of 1.96 degrees, and duty cycles from 49.55 to 50.17 %.

## Cost

The converter takes 3.25 to 3.39 mW with a spine and 2.03 to 2.07 mW as the divider clock or dummy converter (quad bench, tt, schematic). That is over the 3 mW and 1 mW planned for them. Most of it is the 400 uA stage and the switching of the large inverter and its taper. Because one cell serves all six uses, the divider converters carry the same front end.
