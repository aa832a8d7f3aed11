# quad bench: converter bias on the shared ib_buf net

## Failure

The first signoff run of benches/quad.sp at tt (schematic, 20 mismatch samples) gave a duty cycle of 45.4 % with nominal devices, and under mismatch phase errors up to 25.3 degrees and duty cycles from 36.9 to 54.9 %. In the deck the differential stage of each converter swung 0.13 V instead of about 1 V.

## Cause

The six converters share one ib_buf net, as in cells/pll.sp, and each expects the usual 20 uA into its own diode. The bias cell then sourced a single 20 uA copy on ib_buf, so each converter ran at about 3.3 uA of reference and a sixth of its tail current.

## Fix

The bias cell now sources six copies (120 uA) on ib_buf. With it the same bench gives 49.86 to 49.89 % duty and phase errors of 0.07 to 0.24 degrees at tt. The ib_buf node sits at 0.80 V at ss_hot and 0.81 V at ff_cold, so the bias cell's output keeps its headroom.
