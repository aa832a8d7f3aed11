# Bias: one unit current shared by six converters

## Design

The bias cell is a constant-gm core (xmp1, xmp2, xmn1, xmn2 with K = 4 and a 3.3 kohm res_high_po) with a start-up kick and an enable. Its PMOS gate vp feeds the ib_vco, ib_cml and ib_buf mirrors. The pump reference ib_cp instead comes from vdd/2 across 45 kohm of the filter's resistor unit, held by an amplifier, so Icp R stays flat over temperature and resistor corner.

## What failed

ib_buf was one copy of xmp1, so it sourced 20 uA. In the top level all six cml2cmos ib ports sit on ib_buf, and each terminates it in its own 2/0.25 diode, so the six diodes shared 20 uA. Each converter got 3.3 uA instead of 20 uA, and its 25-to-1 tail ran at 83 uA instead of 500 uA (found from the mirror ratios, not from a run).

## Fix

xo_buf is now six fingers of xmp1 (w = 192, l = 2, nf = 6), so ib_buf sources 120 uA. Fingers were chosen over a multiplier because the kit's mismatch term then sees the whole area. The bias bench loads ib_buf with six 2/0.25 diodes, each with the converter's 50 fF decoupling capacitor, in place of the single test diode used on the other outputs.

## Results

| Corner | ib_buf (uA) | ib_buf / ib_cml | bias power (mW) |
|---|---|---|---|
| tt | 120.1 | 5.996 | 0.463 |
| ss_hot | 118.6 | 5.998 | 0.420 |
| ff_cold | 130.8 | 5.993 | 0.543 |

The figures come from the bias bench (schematic). The power includes the 120 uA into the converters' diodes, which adds about 0.18 mW at tt.
