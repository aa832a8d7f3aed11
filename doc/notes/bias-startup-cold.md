# Bias: start-up circuit held the core in false states when cold

## What failed

The first cut of the start-up circuit (pull-up 0.42/8 pfet, detector 2/0.5 nfet on vn, kick 1/0.5 nfet from vp to vn) gave the right currents at 27 and 100 C. At -20 C the operating point had the detector node at 1.48 V, the kick device conducting, and ib_vco at 7.7 uA instead of 17.8 uA (operating point at tt with the temperature set to -20 C, schematic).

## Cause

The detector nfet sees only the gate voltage of xmn1, which sits near 0.65 V. At -20 C its threshold rises, so the 2/0.5 device sank less than the 1 uA of the pull-up and could not pull the detector node low. The kick device then stayed on and shorted part of the core's current from vp to vn, which is a stable state of its own.

## Fix

- The detector nfet was widened to 10/0.5. At the VGS of xmn1 it sinks tens of microamps in every corner, against the pull-up.
- The pull-up was first made weaker (0.42/20, about 0.2 uA), which fixed the cold case but let the core take 0.5 us to start after en rose. It is now 0.42/4 (about 1 uA).

## Second failure: kick from vp to vn

With the wider detector, the crossing run at ss, -20 C and 1.71 V (outside CI) started the core at 1.7 uA instead of 15.3 uA, both after the supply ramp and after en rose, and stayed there to the end of the run (bias transient, schematic). The operating point found the right state, so the false state needs the transient's path into it.

The kick device ran from vp to vn. While on, it passes current from xmp1 straight into xmn1, so xmn2 no longer carries xmp1's current and the core's loop no longer forces the constant-gm point. At ss and -20 C, the low-current state that this makes keeps vn below the detector's threshold, so det stays high and the kick stays on.

The kick now runs from vp to vss (0.42/1, tens of microamps while det is high). Any current it draws through xmp1 is copied by xmp2 into xmn1, which raises vn until the detector turns the kick off, so no state with the kick on is stable. The core then settles on its own.

## Results

The bias bench runs an operating point at the corner temperature, -20 C and 100 C, and a transient with vdd ramping in 1 us and en toggled. The figures below are from the cell with six fingers on ib_buf and wire loads (bias bench, schematic). Start-up is counted from the start of the ramp until every output stays within 5 % of its final current, and wake-up from en rising.

| Run | ib_vco at -20 C (uA) | Start-up (us) | Wake-up (us) |
|---|---|---|---|
| tt | 17.9 | 0.96 | 0.29 |
| ss_hot | 15.2 | 0.98 | 0.35 |
| ff_cold | 21.8 | 0.96 | 0.24 |
| ss, -20 C, 1.71 V, high passives | 15.2 | 1.04 | 0.43 |
| ff, 100 C, 1.71 V, low passives | 21.3 | 0.96 | 0.25 |
| ss, 100 C, 1.71 V, low passives | 22.1 | 0.96 | 0.27 |
| ff, -20 C, 1.89 V, high passives | 15.1 | 0.97 | 0.35 |

The last four rows are crossings run outside CI.
