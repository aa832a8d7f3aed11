.subckt vwin vdd vss vctrl above below

* THRESHOLD LADDER
* Taps at 13/18 and 5/18 of vdd are exactly vdd/2 +- 0.4 V at 1.8 V only. At the supply
* ends of +-5 % each threshold moves 20 mV.
xl01 vdd l1 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ 15 kohm unit, 18 units take 6.7 uA
xl02 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl03 l2 l3 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl04 l3 l4 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl05 l4 vhi vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit, vhi below it
xl06 vhi l6 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl07 l6 l7 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl08 l7 l8 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl09 l8 l9 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl10 l9 l10 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl11 l10 l11 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl12 l11 l12 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl13 l12 vlo vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit, vlo below it
xl14 vlo l14 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl15 l14 l15 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl16 l15 l16 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl17 l16 l17 vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit
xl18 l17 vss vss sky130_fd_pr__res_high_po w=0.35 l=14.1 $ ladder unit

* SELF BIAS
xrb vdd vbn vss sky130_fd_pr__res_high_po w=0.35 l=220 $ about 220 kohm, 5 uA into xbn
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA/um, gm/ID 13 (nfet L 1)
xbp_n vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xbn, 2.5 uA
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 uA/um, gm/ID 12.5 (pfet L 1)

* UPPER COMPARATOR
* NMOS pair at the 1.3 V threshold. Short pfet loads keep the drains 0.3 V above the tail.
xht th vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, half of xbn, 2.5 uA
xh1 hm vctrl th vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA/um, gm/ID near 17 (nfet L 1)
xh2 ho vhi th vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xh1
xh3 hm hm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA/um at VSG near 0.7 V (pfet L 0.15)
xh4 ho hm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xh3
xh5 hs ho vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xh4 at twice its current, no systematic offset
xh6 hs vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink, 2.5 uA
xh7n above hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum output inverter
xh7p above hs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* LOWER COMPARATOR
* PMOS pair at the 0.5 V threshold, vctrl on the output side so below is high under the threshold.
xlt tl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, as xbp, 2.5 uA
xl1p lm vlo tl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 0.16 uA/um, gm/ID near 18 (pfet L 0.5), VSG 0.95 V leaves the tail 0.3 V
xl2p lo vctrl tl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches xl1p
xl3 lm lm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA/um, gm/ID 16 (nfet L 1)
xl4 lo lm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xl3
xl5 ls lo vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xl4 at twice its current, no systematic offset
xl6 ls vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source, as xbp, 2.5 uA
xl7n below ls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum output inverter
xl7p below ls vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* WIRES
cwvhi vhi vss 1f $ wire estimate
cwvlo vlo vss 1f $ wire estimate
cwvbn vbn vss 3f $ wire estimate
cwvbp vbp vss 2f $ wire estimate
cwth th vss 1f $ wire estimate
cwhm hm vss 1f $ wire estimate
cwho ho vss 1f $ wire estimate
cwhs hs vss 1f $ wire estimate
cwtl tl vss 1f $ wire estimate
cwlm lm vss 1f $ wire estimate
cwlo lo vss 1f $ wire estimate
cwls ls vss 1f $ wire estimate
.ends vwin
