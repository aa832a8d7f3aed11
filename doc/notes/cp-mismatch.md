# Static phase error under mismatch

## What failed

The pfdcp bench with ten mismatch samples at tt (signoff sim, schematic) missed the specification's 50 ps, while the same bench without mismatch read +2.2 to +12.8 ps. The worst value was 112.7 ps (sample 10), and six of the fifty values exceeded 50 ps.

| Sample | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|
| 1 | +9.9 ps | +12.5 ps | +30.1 ps | +36.8 ps | +42.6 ps |
| 2 | +15.0 ps | +10.3 ps | +24.3 ps | +27.0 ps | +21.2 ps |
| 3 | -38.5 ps | -27.6 ps | -15.4 ps | -13.9 ps | -28.4 ps |
| 4 | +15.2 ps | +16.7 ps | +31.3 ps | +32.9 ps | +32.5 ps |
| 5 | +39.0 ps | +36.2 ps | +55.6 ps | +48.6 ps | +44.9 ps |
| 6 | +22.4 ps | +21.8 ps | +28.6 ps | +23.9 ps | +15.4 ps |
| 7 | -10.3 ps | -1.7 ps | +4.4 ps | -2.5 ps | -10.9 ps |
| 8 | -5.5 ps | -3.4 ps | +3.4 ps | -0.7 ps | -13.8 ps |
| 9 | -39.3 ps | -31.4 ps | -23.5 ps | -15.3 ps | -35.6 ps |
| 10 | -99.1 ps | -79.6 ps | -63.9 ps | -71.7 ps | -112.7 ps |

## Cause

The main cause is the difference between the main UP and DN currents, which the replica loop does not see. The replica balances its own single unit, so the main branch differs from it by the mismatch of the unit sources and sinks. These were 58 um by 0.25 um (pmos) and 15.2 um by 0.5 um (nmos), about 2 % of current sigma each. Every microampere of difference acts twice:

- over the 450 ps pulse it adds 0.45 fC a cycle, about 1.5 ps of error;
- between pulses both currents are steered to vx, so the difference flows into the vx buffer and holds vx off vctrl by the difference over the buffer's gm (0.35 mS). At each turn-on the cascode drains share their charge across that offset. This adds about 3.5 ps per microampere.

The evidence comes from single transients of the sample decks at 0.9 V, with the cells and draws of the mismatch run (tt, schematic):

- In sample 10 at its zero-charge skew, the bench's clock drivers added -1.5 ps between the sources and the pfd's inputs. The pfd's ref-to-UP and fb-to-DN delays were 213.8 ps and 230.1 ps against 211.9 ps and 229.3 ps without mismatch, and both pulse ends came from one reset within 2 ps. The pfd's timing therefore explains only a few picoseconds.
- vx sat 36.2 mV above vctrl before each edge (0.1 mV without mismatch).
- The operating point with both currents steered to vx gave UP 285.0 uA and DN 272.3 uA (12.7 uA, 4.6 % apart), while the replica's own UP and DN were both 69.7 uA. The replica loop's residual was therefore negligible.
- The vx offset tracked the error from sample to sample at 0.9 V: +36.2 mV for -63.9 ps (sample 10), +17.7 mV for -23.5 ps (sample 9), +12.8 mV for -15.4 ps (sample 3), -10.6 mV for +31.3 ps (sample 4) and -18.8 mV for +55.6 ps (sample 5).

Charge injection was not separated from the other terms. The integrated charge of each steering switch over the cycle (sample 5) followed the pulse widths and currents, and no other term was needed to explain the error.

The UP and DN currents that the bench prints (up_ua, dn_ua) did not follow the error because they come from a separate deck. Under mismatch that deck draws another sample, so its currents belong to different devices, as the note on pump currents from another mismatch draw explains.

With the pump currents matched, the remaining error in sample 5 (+15 ps against the nominal value) came from the pfd. Its DN pulse ended 10.7 ps later than without mismatch, through the flops' reset devices and the output buffers, which were 0.5 um to 3 um wide at L = 0.15 um.

## Fix

- Every unit source and its replica is now 174 um by 0.75 um (29 um fingers) and every unit sink 45.6 um by 1.5 um (3.8 um fingers), at the same gm/ID. The gate diodes and tails that share ngate and pgate were scaled alike so that the mirror ratios hold. This brings each unit to about 0.5 mV of threshold sigma. In the operating point of sample 10 at 0.9 V, with both currents steered to vx, the difference fell from 12.7 uA to 3.0 uA and vx from +36.8 mV to +2.0 mV off vctrl.
- Every device on the pfd's UP and DN paths (both flops and all output buffers) is doubled in width. The reset nand is doubled to drive them, while the shared reset delay is unchanged. Tripling gave a little less spread in single transients (sample 5 read +27.1 ps against +29.7 ps at 0.9 V) for 0.05 mW more.
- The bench now reports the skew at the pfd's own inputs. The clock drivers are kit devices, so they add about 1.5 ps of their own skew under mismatch. Every transient measures the ref and fb edges at the pfd, and the zero-charge skew is shifted by the mean difference from the source skew.

## Results

The figures below are from the pfdcp bench (signoff sim, schematic) with the cells as they now stand. Signed errors are positive when ref leads fb at the pfd's inputs.

| Run | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | Span |
|---|---|---|---|---|---|---|
| tt, nominal | +7.8 ps | +5.7 ps | +13.6 ps | +14.3 ps | -0.2 ps | 14.5 ps |
| tt sample 1 | +8.8 ps | +8.3 ps | +22.1 ps | +26.8 ps | +20.6 ps | 18.5 ps |
| tt sample 2 | +11.8 ps | +1.6 ps | +13.2 ps | +18.0 ps | +3.1 ps | 16.4 ps |
| tt sample 3 | -11.2 ps | -9.5 ps | +2.3 ps | +5.2 ps | -11.2 ps | 16.5 ps |
| tt sample 4 | +0.2 ps | +0.9 ps | +10.6 ps | +15.1 ps | +7.4 ps | 14.9 ps |
| tt sample 5 | +18.8 ps | +14.6 ps | +29.9 ps | +28.2 ps | +13.9 ps | 16.0 ps |
| tt sample 6 | +14.7 ps | +9.4 ps | +16.2 ps | +18.0 ps | +1.3 ps | 16.7 ps |
| tt sample 7 | +4.0 ps | +3.1 ps | +13.4 ps | +9.5 ps | +1.9 ps | 11.5 ps |
| tt sample 8 | +2.0 ps | -0.6 ps | +4.1 ps | +2.9 ps | -12.3 ps | 16.4 ps |
| tt sample 9 | -8.1 ps | -10.1 ps | -5.0 ps | +7.3 ps | -12.7 ps | 20.0 ps |
| tt sample 10 | -5.5 ps | -7.9 ps | +2.8 ps | +7.8 ps | -10.7 ps | 18.4 ps |

| Run | 0.455 V | 0.655 V | 0.855 V | 1.055 V | 1.255 V | Span |
|---|---|---|---|---|---|---|
| ss_hot, nominal | +19.5 ps | +5.8 ps | +17.6 ps | +22.6 ps | +19.8 ps | 16.7 ps |

| Run | 0.545 V | 0.745 V | 0.945 V | 1.145 V | 1.345 V | Span |
|---|---|---|---|---|---|---|
| ff_cold, nominal | +0.7 ps | +1.0 ps | +9.7 ps | +18.2 ps | +3.2 ps | 17.4 ps |

The worst of the fifty mismatch values is 29.9 ps (sample 5, 0.9 V), with a sigma of 7.3 ps over the fifty, so the specification's 50 ps is met in this run. The specification's 25 ps span is met at every corner and sample. The sizes changed while the number and order of devices did not, so each sample draws the same normal variates as before, scaled to the new areas, and the two tables compare like with like.

The pfd and cp now take 1.12 mW at tt (nominal, mid-window), against 1.00 mW before and a budget of 1.1 mW. The 0.02 mW over budget is the doubled pfd. Under mismatch the figure ranges from 1.10 to 1.15 mW, at ss_hot it is 0.95 mW and at ff_cold 1.37 mW (0.87 mW and 1.30 mW before).

The pump alone (pump-current deck, nominal devices, window ends and three inner points) now gives UP and DN of 77.1, 308.1 and 615.9 uA at codes 0, 3 and 7 (tt, mid-window), about 2 % above 75 uA x (code + 1). UP and DN agree within 0.4 % across the window at tt, 0.8 % at ss_hot and 0.2 % at ff_cold, against 0.3 % before.

## Open points

- The replica loop now settles with vrep 32 mV below vctrl (tt, nominal, 0.9 V, operating point) against 16 mV above before, because the longer pgate diode moved the amplifier's operating point. The main UP and DN still agree within 0.3 uA there, and the corner runs above show no loss of range, but the loop bench was not rerun with these cells.

- The vx buffer's own offset (a few millivolts, mostly from the 23.2 um by 0.25 um fold sources) is now the largest remaining pump term. Lengthening only the fold sources starved the fold, because their gate comes from the short pref diode. A fix must scale pref and every device fed by it together.
