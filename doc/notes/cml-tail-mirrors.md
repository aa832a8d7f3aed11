# CML tail mirrors: diode finger width

## Failure

The tails of cml_div2 (0.8 mA each) and cml2cmos (0.4 mA) were mirrored from a 20 uA diode of one 2 um finger into tails of 5 um fingers. The narrow diode runs at a higher VT than the wide fingers, so the tails carried about 20 % above their stated current. cml_div2 took 3.37 mW in the quad bench at tt where two 0.8 mA tails give 2.9 mW.

## Cause

The ratio was set by total width (80 um against 2 um, 40 to 1) while the two devices had different finger widths. In this kit the threshold voltage depends on the finger width, so a mirror is exact only between equal fingers.

## Fix

Each diode is now one 5 um finger, the tails' own finger width, and the ratio is the finger count. The tails of cml_div2 are 40 fingers of 5 um (w=200) and the converter tail is 20 fingers of 5 um (w=100). At 4 uA/um the tails also sit further from saturation under the clock and input pairs.

The quad bench at tt (schematic, `signoff sim signoff/mercer_quad.toml quad --corner tt --samples 0`) now gives:

| Figure | Before | After |
|---|---|---|
| cml_div2 power | 3.37 mW | 2.92 mW |
| spine converter power | 3.30 to 3.42 mW | 3.24 to 3.36 mW |
| divider and dummy converter power | 2.04 to 2.09 mW | 1.98 to 2.03 mW |
| phase error | 0.07 to 0.23 deg | 0.03 to 0.17 deg |
| duty cycle | 49.88 to 49.90 % | 50.29 to 50.30 % |

The "before" column is the quad bench at tt in the sign-off run of the previous design. The bias bench's model of the six converter diodes on ib_buf (mercer/bench/bias.py) and the reference diodes in benches/spur.sp and benches/feedback_edges.sp follow the new diode.
