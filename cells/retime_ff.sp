.subckt retime_ff vdd vss clk d q

* SAMPLING EDGE
* The rising clock edge samples d. The counter data changes 245 to 304 ps after a rising edge at tt,
* 324 to 402 ps at ss_hot and 192 to 238 ps at ff_cold, near the middle of the 625 ps period.
* The falling edge (inverted clock) lies 312 ps after the rising one, where the data still changes at ss_hot.
* Margins from the data edge to the clock edge, and what this flop needs (divider bench, schematic):
*   tt       setup 321 ps (needs 61), hold 245 ps (needs 15)
*   ss_hot   setup 223 ps (needs 72), hold 324 ps (needs 7)
*   ff_cold  setup 387 ps (needs 55), hold 192 ps (needs 11)

* TSPC FLOP
xm1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2-stack pull-up of a, sets the setup for a falling d
xm2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2-stack pull-up of a, sets the setup for a falling d
xm3 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a falls through one device
xm4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of b in the 312 ps low phase at ss_hot
xm5 b a s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wn of the delay table's TSPC stage, fb rises 74 ps after clk at tt
xm6 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wn of the delay table's TSPC stage, fb rises 74 ps after clk at tt
xm7 x b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x rise into the output inverter
xm8 x clk s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down, x falls one stage after clk for a rising q
xm9 s4 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down, x falls one stage after clk for a rising q

* OUTPUT
xmoutn q x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ PFD fb input, lock logic input and wire, 10 to 90 % edge 74 ps at ss_hot
xmoutp q x vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet for equal edges

* WIRES
cwa a vss 0.5f $ wire estimate
cwb b vss 0.5f $ wire estimate
cwx x vss 0.5f $ wire estimate
.ends retime_ff
