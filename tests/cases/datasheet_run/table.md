| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, lowest band, tuning window | at most 3.12 | 3.0638 | GHz | ff_cold | 2.698 | 3.0638 | met on the schematic |
| Static phase error, magnitude, worst of the mismatch run | at most 50 | 21.433 | ps | tt sample 5 | 3.1 | 21.433 | met on the schematic |
| Closed-loop -3 dB bandwidth, each band and tuning point in use | at least 2, at most 6 | 2.0766 | MHz | ss_hot | 2.0766 | 5.091 | met on the schematic |
| Model against the settling run from the same preset state, largest gap in fb - ref at any reference edge as a share of the 1 ns start error (DR-23) | at most 6 | 17.168 | % | tt | 10.36 | 17.168 | missed on the schematic |
| Setup slack of the routed logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Closed-loop peaking of the sampled loop at slow and cold (ss_hot at -20 C), at every lock point and at the window's low end, middle and high end of every band in use at every reference (DR-31) | at most 2.5 | 2.437 | dB | ss_hot temp=-20.0 | 1.434 | 2.437 | met on the schematic |
