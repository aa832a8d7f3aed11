* vco_bands: oscillator frequency against band code and tuning voltage
.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0 vtune={vdd/2}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}
xbias vdd 0 vdd ibvco ibcp ibcml ibbuf bias
xsinkcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsinkbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* TUNING, FROM WHERE THE FILTER SITS
vtune tune 0 {vtune}
rtune tune vctrl 4k

* BAND CODE
vb5 b5 0 {vdd*code5}
vb4 b4 0 {vdd*code4}
vb3 b3 0 {vdd*code3}
vb2 b2 0 {vdd*code2}
vb1 b1 0 {vdd*code1}
vb0 b0 0 {vdd*code0}

* OSCILLATOR, COIL AND DIVIDER LOAD
xvco vddcore 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco vco
xcoil ta tb 0 coil
xdivider vdd 0 ta tb ip in qp qn ibcml cml_div2
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f

* Start from a differential kick to shorten the start-up.
.ic v(ta)={vdd/2+0.2} v(tb)={vdd/2-0.2}
.options method=trap

.control
{points}
.endc
