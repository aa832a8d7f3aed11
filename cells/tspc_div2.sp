.subckt tspc_div2 vdd vss clk rstb q

* RESET
xmrstn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmrstp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control

* TSPC FLOP, X FED BACK TO D
* x holds the inverse of the sampled input, so it drives the first stage directly.
xm1 s1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-stack pull-up of a, a rises well inside the 312 ps low phase at ss_hot
xm2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-stack pull-up of a, a rises well inside the 312 ps low phase at ss_hot
xm3 a x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a falls through one device
xm4r s2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with m4, opens the precharge in reset
xm4 b clk s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-stack precharge of b inside the 312 ps low phase at ss_hot
xm5 b a s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wn of the delay table's TSPC stage, clock-to-q 106 to 143 ps at tt, under half the period
xm6 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Wn of the delay table's TSPC stage, clock-to-q 106 to 143 ps at tt, under half the period
xmr b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds b low in reset so x is high
xm7 x b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ x rise into about 6 fF of m1, m3, the buffer and wire
xm8 x clk s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down, x falls one stage after clk
xm9 s4 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down, x falls one stage after clk

* OUTPUT
* q is the inverse of x, so it rises on the fast edge of x and is low in reset.
xmbufn q x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ counter clock of about 22 fF, fanout 4 as in the delay table, q rises 120 ps after clk at tt
xmbufp q x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* WIRES
cwa a vss 0.5f $ wire estimate
cwb b vss 0.5f $ wire estimate
cwx x vss 1f $ wire estimate, feedback to the first stage
cwrst rst vss 0.5f $ wire estimate
.ends tspc_div2
