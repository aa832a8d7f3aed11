.subckt lf vdd vss vctrl r2 r1 r0 hold

* CAPACITORS
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.65 l=13.65 $ C2 0.38 pF, pole near 14 MHz
xc10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ quarter of C1 10 pF, 2.5 pF each
xc11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ quarter of C1 10 pF, 2.5 pF each
xc12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ quarter of C1 10 pF, 2.5 pF each
xc13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ quarter of C1 10 pF, 2.5 pF each

* ZERO RESISTOR, 17 KOHM PLUS 5 KOHM PER CODE STEP
xrbase vctrl n1 vss sky130_fd_pr__res_high_po w=0.35 l=15.96 $ 17 kohm at code 0 less one closed switch, width of the pump reference resistors, so rsel 4 holds the bandwidth at the window's high end
xrseg0 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=4.03 $ 5 kohm step, bit r0
xrseg1 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ 10 kohm, bit r1
xrseg2 n3 c1 vss sky130_fd_pr__res_high_po w=0.35 l=19.14 $ 20 kohm, bit r2
cwn1 n1 vss 3f $ wire estimate
cwn2 n2 vss 3f $ wire estimate
cwn3 n3 vss 3f $ wire estimate
cwc1 c1 vss 20f $ wire estimate

* SEGMENT SWITCHES, CLOSED WHILE THE BIT IS LOW
xmnr0 r0b r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmpr0 r0b r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
xmnsr0 n1 r0b n2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-vt, so a closed gate stays under 0.4 kohm at mid-rail at ss and -20 C, where a standard-vt pair reached 6.8 kohm
xmpsr0 n1 r0 n2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-vt at its least length, 2x nfet, keeps the gate within 0.05 to 0.35 kohm across the window at ss and -20 C
cwr0b r0b vss 1f $ wire estimate
xmnr1 r1b r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmpr1 r1b r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
xmnsr1 n2 r1b n3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-vt, so a closed gate stays under 0.4 kohm at mid-rail at ss and -20 C, where a standard-vt pair reached 6.8 kohm
xmpsr1 n2 r1 n3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-vt at its least length, 2x nfet, keeps the gate within 0.05 to 0.35 kohm across the window at ss and -20 C
cwr1b r1b vss 1f $ wire estimate
xmnr2 r2b r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmpr2 r2b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
xmnsr2 n3 r2b c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low-vt, so a closed gate stays under 0.4 kohm at mid-rail at ss and -20 C, where a standard-vt pair reached 6.8 kohm
xmpsr2 n3 r2 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low-vt at its least length, 2x nfet, keeps the gate within 0.05 to 0.35 kohm across the window at ss and -20 C
cwr2b r2b vss 1f $ wire estimate

* MID-RAIL PRESET
* The divider draws current only in hold, so it can be low enough to charge C1 in well under 1 us.
xmnhold holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmphold holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
xmpdiv dt holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider enable, 100 ohm against 40 kohm
xrdivt dt mid vss sky130_fd_pr__res_high_po w=0.35 l=39.28 $ upper half of the vdd/2 divider, 22 uA in hold
xrdivb mid db vss sky130_fd_pr__res_high_po w=0.35 l=39.28 $ lower half, matched to the upper
xmndiv db hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider enable, matches the pmos
xmnhv mid hold vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties vctrl to mid-rail in hold
xmphv mid holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half of the preset gate
xmnhc mid hold c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ presets C1 directly, not through R
xmphc mid holdb c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half of the preset gate
cwholdb holdb vss 1f $ wire estimate
cwdt dt vss 1f $ wire estimate
cwmid mid vss 3f $ wire estimate
cwdb db vss 1f $ wire estimate
.ends lf
