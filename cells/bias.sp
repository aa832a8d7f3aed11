.subckt bias vdd vss en ib_vco ib_cp ib_cml ib_buf

* ENABLE
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip

* CONSTANT-GM CORE
xmp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 20 uA at 0.63 uA/um, gm/ID 10 at L 2, long for output resistance
xmp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 1:1 mirror of xmp1
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 2 uA/um, gm/ID 13.5 at L 1
xmn2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ K = 4, so gm of xmn1 is 1/Rs in strong inversion
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1 $ about 3.3 kohm, sets 20 uA at tt

* START-UP
xsu_p det enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA while running
xsu_n det vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ sinks tens of uA at the VGS of xmn1, also at -20 C
xsu_off det enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds det low while disabled
xsu_kick vp det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tens of uA from vp while det is high

* DISABLE
xdis_p vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small static switch, pulls the PMOS gates to vdd
xdis_n vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small static switch, pulls the NMOS gates to vss
xdis_c vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small static switch, pulls the pump reference gate to vdd

* CONSTANT-GM OUTPUTS
xo_vco ib_vco vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ copy of xmp1, 20 uA
xo_cml ib_cml vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ copy of xmp1, 20 uA
xo_buf ib_buf vp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=6 ad=27.8 as=37.1 pd=1.74 ps=66.3 $ six fingers of xmp1, 120 uA for the six converters' diodes in parallel

* PUMP REFERENCE DIVIDER
* Every resistor of the pump reference is the filter's 30 kohm unit, so their ratio to the
* filter resistor holds over temperature and resistor corner.
xdv_s dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, about 1 kohm against 240 kohm
xdv_1 dtop d1 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xdv_2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xdv_3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xdv_4 d3 vref vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit, vref at vdd/2
xdv_5 vref e1 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xdv_6 e1 e2 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xdv_7 e2 e3 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xdv_8 e3 ebot vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xdv_n ebot en vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch, on-resistance near xdv_s

* PUMP REFERENCE AMPLIFIER
xot_t tail vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 of xmn1, 8 uA, slews the pass gates in 0.2 us
xot_1 oa vx tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA/um, gm/ID near 16 at L 1 for gain
xot_2 vpc vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xot_1
xot_3 oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA/um, gm/ID near 10.5 at L 1
xot_4 vpc oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xot_3
xot_c vpc vx sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller 0.5 pF, a 1 uA step at vx settles in 40 ns with 29 % overshoot

* PUMP REFERENCE CURRENT
xpass vx vpc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ as xmp1, carries vdd/2 over 45 kohm
xo_cp ib_cp vpc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ copy of xpass, 20 uA
xrb_1 vx a1 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit, two strings of three make 45 kohm
xrb_2 a1 a2 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xrb_3 a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xrb_4 vx b1 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xrb_5 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit
xrb_6 b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.2 $ filter unit

* WIRES
cwenb enb vss 2f $ wire estimate
cwvp vp vss 5f $ wire estimate
cwvn vn vss 3f $ wire estimate
cwns ns vss 1f $ wire estimate
cwdet det vss 1f $ wire estimate
cwdtop dtop vss 1f $ wire estimate
cwvref vref vss 1f $ wire estimate
cwebot ebot vss 1f $ wire estimate
cwtail tail vss 1f $ wire estimate
cwoa oa vss 1f $ wire estimate
cwvpc vpc vss 3f $ wire estimate
cwvx vx vss 2f $ wire estimate
.ends bias
