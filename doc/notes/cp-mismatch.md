# Static phase error under mismatch

## What was seen

The pfdcp bench with ten mismatch samples at tt (signoff sim, schematic) misses the specification's 50 ps. Without mismatch the same bench reads +2.2 to +12.8 ps.

| Sample | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | UP at 0.9 V | DN at 0.9 V |
|---|---|---|---|---|---|---|---|
| 1 | +9.9 ps | +12.5 ps | +30.1 ps | +36.8 ps | +42.6 ps | 324.8 uA | 316.5 uA |
| 2 | +15.0 ps | +10.3 ps | +24.3 ps | +27.0 ps | +21.2 ps | 306.9 uA | 296.1 uA |
| 3 | -38.5 ps | -27.6 ps | -15.4 ps | -13.9 ps | -28.4 ps | 297.7 uA | 306.9 uA |
| 4 | +15.2 ps | +16.7 ps | +31.3 ps | +32.9 ps | +32.5 ps | 297.1 uA | 308.9 uA |
| 5 | +39.0 ps | +36.2 ps | +55.6 ps | +48.6 ps | +44.9 ps | 295.8 uA | 303.0 uA |
| 6 | +22.4 ps | +21.8 ps | +28.6 ps | +23.9 ps | +15.4 ps | 298.9 uA | 289.2 uA |
| 7 | -10.3 ps | -1.7 ps | +4.4 ps | -2.5 ps | -10.9 ps | 304.7 uA | 302.0 uA |
| 8 | -5.5 ps | -3.4 ps | +3.4 ps | -0.7 ps | -13.8 ps | 295.5 uA | 298.7 uA |
| 9 | -39.3 ps | -31.4 ps | -23.5 ps | -15.3 ps | -35.6 ps | 278.6 uA | 281.1 uA |
| 10 | -99.1 ps | -79.6 ps | -63.9 ps | -71.7 ps | -112.7 ps | 302.8 uA | 309.7 uA |

The worst is 112.7 ps (sample 10), and six of the fifty values exceed 50 ps. The span across the window stays between 13 and 49 ps.

## What is known

- The error moves as a whole with the sample, by tens of picoseconds, while its shape across the window changes much less. The cause is therefore a timing or charge offset common to the whole window, not the pump's output resistance.
- It does not follow the main UP and DN currents. Samples 4 and 10 both have DN 2 to 4 % above UP and read +31 ps and -100 ps. A current difference of that size over a 450 ps pulse is worth only 10 to 18 ps.
- The likely source is mismatch between the UP and DN timing paths of the PFD (flops, output buffers and drivers of 0.5 to 6 um at L = 0.15 um) and of the steering switches. Any difference in when the UP and DN switches conduct becomes static phase error one for one. This was not confirmed by a run.

## Status

Open, and the mismatch row is missed. The next steps are a run that reads the UP and DN switch edge times in sample 10, then wider and longer devices in the PFD's output paths (and the steering switches' drivers) until the delay sigma of each path is a few picoseconds.
