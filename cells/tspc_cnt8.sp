.subckt tspc_cnt8 vdd vss clk rstb q

* RESET
xmrstn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmrstp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four reset gates, rst falls well before the first clock edge

* FLOP 0 FIRST STAGE, D0 = x3 AND (x2 OR q0)
* This gate takes the place of the inverted feedback of a plain Johnson ring, so every illegal state returns to the count.
xm0n1 a0 x3 s0n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down of a0, twice the single-device width
xm0n2 s0n x2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down of a0, twice the single-device width
xm0n3 s0n q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down of a0, twice the single-device width
xm0p1 t0 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up of a0 inside the 625 ps low phase at ss_hot
xm0p2 u0 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up of a0 inside the 625 ps low phase at ss_hot
xm0p3 t0 q0 u0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up of a0 inside the 625 ps low phase at ss_hot
xm0p4 a0 clk t0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up of a0 inside the 625 ps low phase at ss_hot

* FLOP 0 SECOND AND THIRD STAGES
xm04r s02 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with m04, opens the precharge in reset
xm04 b0 clk s02 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack precharge of b0 in the 625 ps low phase
xm05 b0 a0 s03 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm06 s03 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm0r b0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds b0 low in reset so x0 is high and q0 low
xm07 x0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x0 rise into about 4 fF
xm08 x0 clk s04 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x0
xm09 s04 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x0

* FLOP 1
xm11 s11 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-up of a1, twice the nfet, 625 ps low phase
xm12 a1 clk s11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-up of a1, twice the nfet, 625 ps low phase
xm13 a1 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a1 falls through one device
xm14r s12 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with m14, opens the precharge in reset
xm14 b1 clk s12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack precharge of b1 in the 625 ps low phase
xm15 b1 a1 s13 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm16 s13 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm1r b1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds b1 low in reset so x1 is high and q1 low
xm17 x1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x1 rise into about 4 fF
xm18 x1 clk s14 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x1
xm19 s14 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x1

* FLOP 2
xm21 s21 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-up of a2, twice the nfet, 625 ps low phase
xm22 a2 clk s21 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-up of a2, twice the nfet, 625 ps low phase
xm23 a2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a2 falls through one device
xm24r s22 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with m24, opens the precharge in reset
xm24 b2 clk s22 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack precharge of b2 in the 625 ps low phase
xm25 b2 a2 s23 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm26 s23 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm2r b2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds b2 low in reset so x2 is high and q2 low
xm27 x2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x2 rise into about 4 fF
xm28 x2 clk s24 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x2
xm29 s24 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x2

* FLOP 3
xm31 s31 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-up of a3, twice the nfet, 625 ps low phase
xm32 a3 clk s31 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-up of a3, twice the nfet, 625 ps low phase
xm33 a3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a3 falls through one device
xm34r s32 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with m34, opens the precharge in reset
xm34 b3 clk s32 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack precharge of b3 in the 625 ps low phase
xm35 b3 a3 s33 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm36 s33 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack evaluate, below the delay table's 0.84 because the 800 MHz phase is 625 ps
xm3r b3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds b3 low in reset so x3 is high and q3 low
xm37 x3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x3 rise into about 4 fF
xm38 x3 clk s34 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x3
xm39 s34 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 2-stack pull-down of x3

* STATE BITS
xmi0n q0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives flop 1 and the flop 0 gate
xmi0p q0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmi1n q1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives flop 2
xmi1p q1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmi2n q2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives flop 3
xmi2p q2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* OUTPUT
xmoutn q x3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ retime_ff d of about 4 fF with wire, q rises 128 ps after clk at tt
xmoutp q x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet

* WIRES
cwa0 a0 vss 0.5f $ wire estimate
cwb0 b0 vss 0.5f $ wire estimate
cwx0 x0 vss 1f $ wire estimate
cwa1 a1 vss 0.5f $ wire estimate
cwb1 b1 vss 0.5f $ wire estimate
cwx1 x1 vss 1f $ wire estimate
cwa2 a2 vss 0.5f $ wire estimate
cwb2 b2 vss 0.5f $ wire estimate
cwx2 x2 vss 1f $ wire estimate
cwa3 a3 vss 0.5f $ wire estimate
cwb3 b3 vss 0.5f $ wire estimate
cwx3 x3 vss 1f $ wire estimate
cwq0 q0 vss 1f $ wire estimate
cwq1 q1 vss 1f $ wire estimate
cwq2 q2 vss 1f $ wire estimate
cwclk clk vss 4f $ wire estimate, clock across four flops
cwrst rst vss 2f $ wire estimate, reset across four flops
.ends tspc_cnt8
