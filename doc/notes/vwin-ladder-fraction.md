# vwin: threshold error from a fixed ladder fraction

## Design

Each comparator is a five-transistor amplifier, a common-source stage and an inverter. The upper one uses an nfet pair at the 1.3 V tap, and the lower one a pfet pair at the 0.5 V tap. A 220 kohm res_high_po into an nfet diode biases both at 2.5 uA per stage, so the cell needs no ib port, and vctrl reaches only gates.

## Headroom of the upper comparator

Long-channel pfet mirror loads do not fit the upper comparator. The gm/ID table gives pfet_01v8 at L = 1 um and 0.6 uA/um a source-gate voltage near 1.1 V, so at vdd = 1.71 V the loads' drains would sit near 0.6 V, while the pair's common source sits at 1.255 V less about 0.6 V. This was found from the tables before the first simulation, and no long-channel version was run.

The mirror loads and the common-source pfet are L = 0.15 um, where 0.6 uA/um needs only about 0.7 V. The input pair keeps 0.3 V across it at ss_hot. The common-source device is twice the load at twice its current, so the amplifier has no systematic offset at the trip point.

## Residual error

The ladder's 5 + 8 + 5 units put the taps at 13/18 and 5/18 of vdd, which is exactly vdd/2 +- 0.4 V at 1.8 V only. At 1.71 V the thresholds move 20 mV inward and at 1.89 V 20 mV outward. A fixed offset of 0.4 V would need a reference that this cell does not have. The comparators add under 6 mV. With the estimated wire loads in the cell, the worst switching-point error reads as follows (vwin bench, schematic):

| Run | Worst error (mV) |
|---|---|
| tt | 3.7 |
| ss_hot | 23.6 |
| ff_cold | 25.5 |
| ff, -20 C, 1.89 V, high passives (crossing, outside CI) | 25.8 |
