# Gate contacts stood out of the poly bar

## What failed

The first MOSFET row of layout/devices.py (a 9 um, nf 2, l 0.15 pfet) failed Magic and KLayout DRC on every gate contact: licon.1, licon.8, licon.8a, li.5, ct.4 and m1.5.

## Cause

The poly bar that joins the gates ran from the left edge of the first finger to the right edge of the last one, and the gate contacts were centred on the fingers. A 0.17 um contact on a 0.15 um finger overhangs it by 0.01 um each side, so the outer contacts stood out of the bar, and the li and met1 straps cut to the bar's length did not enclose them.

## Fix

The bar, its li and its met1 strap now reach 0.08 um beyond the outer contacts on both sides, which is the poly and li enclosure the rules ask in one direction.
