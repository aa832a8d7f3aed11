* tail_start: the oscillator's tail gate from rest, under hold, 1 us after en rises, and its step when hold drops
.param rest=1 ton=20n edge=100p warm=1u
.csparam supply={vdd}
.csparam ton={ton}
.csparam warm={warm}
* The run reads the gate, not the tank's frequency, so 15 steps a cycle serve. At ss_hot, on a bypass of
* the nmos alone, 10 ps steps gave a gate 0.06 mV nearer its final value at twice the time.
.options method=trap klu

* SUPPLY
vsupply vdd 0 {vdd}

* ENABLE AND HOLD
* Both come from the logic through two kit inverters each. hold is high from reset, as pll_ctrl holds
* it through the warm-up, and drops 20 ns after the warm-up to show the step that opening the bypass leaves.
* With rest at 0 both sit at their levels under hold from the start, for the operating point that the
* gate settles to.
ven_src en_src 0 pwl(0 {vdd*(1-rest)} {ton} {vdd*(1-rest)} {ton+edge} {vdd})
vhold_src hold_src 0 pwl(0 {vdd} {ton+warm+20n} {vdd} {ton+warm+20n+edge} 0)
xen1n en_m en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen1p en_m en_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xen2n en en_m 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen2p en en_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhold1n hold_m hold_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhold1p hold_m hold_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhold2n hold hold_m 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhold2p hold hold_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* BIAS, OTHER OUTPUTS INTO THEIR BLOCKS' DIODES
xbias vdd 0 en ib_vco ib_cp ib_cml ib_buf bias
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ stands for the pump input
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.03 pd=13.74 ps=17.1 $ the six converter diodes in one

* OSCILLATOR ON THE BAND AT RESET, FILTER UNDER HOLD
* pll_ctrl resets the band to 32, and the filter's hold ties vctrl to mid-rail.
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vr2 r2 0 {vdd}
vr1 r1 0 0
vr0 r0 0 0
xcoil ta tb 0 coil
xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ib_vco hold vco
xlf vdd 0 vctrl r2 r1 r0 hold lf
xquad vdd 0 ta tb ip in qp qn ib_cml cml_div2
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f
* A bench stimulus: 2 fF more on ta than on tb stands in for the mismatch that starts a real tank, so
* the tank starts from the operating point's common-mode step as the tail current comes up.
cseed ta 0 2f

.control
* GATE UNDER HOLD, SETTLED
alterparam rest=0
reset
op
let tail_gate_final_v = v(xvco.gate)
print tail_gate_final_v
set final = "$&tail_gate_final_v"

* START FROM REST
alterparam rest=1
reset
tran 20p 1.06u 0 20p
let read_from = ton + warm - 2n
let read_to = ton + warm
meas tran gate_warm avg v(xvco.gate) from=read_from to=read_to
let after_from = ton + warm + 35n
let after_to = ton + warm + 40n
meas tran gate_released avg v(xvco.gate) from=after_from to=after_to
meas tran tank_warm pp v(ta) from=read_from to=read_to
let tail_gate_error_mv = (gate_warm - $final) * 1000
let tail_gate_release_mv = (gate_released - gate_warm) * 1000
let tank_swing_v = tank_warm
print tail_gate_error_mv tail_gate_release_mv tank_swing_v
.endc
