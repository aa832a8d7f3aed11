* vco_loaded: oscillator, divider and converters loaded as in the top level, each block on its own supply
.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0 vstart={vdd/2} common={vdd/2} tail=0.5

* SUPPLIES
* Each block has a source of its own, so one run also gives the power of each.
vlogic vdd 0 {vdd}
vbias vddbias 0 {vdd}
vcore vddcore 0 {vdd}
vdivider vdddivider 0 {vdd}
vspine vddspine 0 {vdd}
vclock vddclock 0 {vdd}
vfeedback vddfeedback 0 {vdd}
vdummy vdddummy 0 {vdd}
vfilter vddfilter 0 {vdd}

* CONTROLS FROM THE LOGIC
* Band code, hold low as in lock, and an rsel code for the filter, which the characterisation sets to the loop's reset code.
vb5 b5 0 {vdd*code5}
vb4 b4 0 {vdd*code4}
vb3 b3 0 {vdd*code3}
vb2 b2 0 {vdd*code2}
vb1 b1 0 {vdd*code1}
vb0 b0 0 {vdd*code0}
vhold hold 0 0
vr2 r2 0 0
vr1 r1 0 {vdd}
vr0 r0 0 {vdd}

* BIAS
* ib_cp ends in a diode in place of the pump, whose input loads only that mirror branch.
xbias vddbias 0 vdd ib_vco ib_cp ib_cml ib_buf bias
xsinkcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ stands for the pump input, 20 uA near 0.75 V

* OSCILLATOR AND FILTER
* Nothing drives vctrl. The charge that .ic puts on C1 and C2 holds it, as the pump leaves it in lock,
* and the tank's start moves it by tens of millivolts, so each point is read at the vctrl it settles to.
xcoil ta tb 0 coil
xvco vddcore 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ib_vco hold vco
xlf vddfilter 0 vctrl r2 r1 r0 hold lf

* QUADRATURE DIVIDER AND CONVERTERS
xquad vdddivider 0 ta tb ip in qp qn ib_cml cml_div2
xbuf0 vddspine 0 ip in spine0 ib_buf cml2cmos
xbuf90 vddspine 0 qp qn spine90 ib_buf cml2cmos
xbuf180 vddspine 0 in ip spine180 ib_buf cml2cmos
xbuf270 vddspine 0 qn qp spine270 ib_buf cml2cmos
xbufclk vddclock 0 ip in clk ib_buf cml2cmos
xbufdummy vddclock 0 qp qn dummy ib_buf cml2cmos

* SPINE MODEL
.include benches/spine.inc
xspine0 spine0 ph0 0 spine
xspine90 spine90 ph90 0 spine
xspine180 spine180 ph180 0 spine
xspine270 spine270 ph270 0 spine

* DUMMY LOAD
xdummydiv vdddummy 0 dummy 0 dummy800 tspc_div2
xdummyflop vdddummy 0 dummy 0 dummyfb retime_ff

* FEEDBACK DIVIDER LOAD
* The clock converter drives tspc_div2 and retime_ff as in the loop. The counter between them is
* left out, because it loads only the 800 MHz node, and the flop samples that node in its place.
xdiv2 vddfeedback 0 clk vddfeedback clk800 tspc_div2
xretime vddfeedback 0 clk clk800 fb retime_ff

* START
* The tank starts from its operating common mode with a 10 mV kick, and the vco tail node from its
* running level, as a run of the band before found it. A larger kick, or a tail left at its
* operating point, throws the tail's gate filter off, and the oscillator then runs up to 20 MHz
* slow for hundreds of nanoseconds.
.ic v(vctrl)={vstart} v(xlf.c1)={vstart} v(ta)={common+0.01} v(tb)={common-0.01} v(xvco.tail)={tail}
.options method=trap klu

.control
{control}
.endc
.end
