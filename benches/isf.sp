* isf: impulse sensitivity of the loaded tank from small charge kicks in one transient
.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0 vtune={vdd/2}

* SUPPLY AND BIAS
* The pump output of the bias cell is terminated in a diode like the pump's own input.
vsupply vdd 0 {vdd}
xbias vdd 0 vdd ibvco ibcp ibcml ibbuf bias
xsinkcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ diode like the pump's input

* TUNING AT THE LOCK POINT
* In lock the loop holds vctrl, so a source stands in for the filter here. Its noise is a source of its own.
vtune vctrl 0 {vtune}

* BAND CODE
vb5 b5 0 {vdd*code5}
vb4 b4 0 {vdd*code4}
vb3 b3 0 {vdd*code3}
vb2 b2 0 {vdd*code2}
vb1 b1 0 {vdd*code1}
vb0 b0 0 {vdd*code0}

* OSCILLATOR AND QUADRATURE DIVIDER
xcoil ta tb 0 coil
* The tail filter's bypass is open, as in lock.
xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco 0 vco
xquad vdd 0 ta tb ip in qp qn ibcml cml_div2

* CONVERTERS
xbuf0 vdd 0 ip in spine0 ibbuf cml2cmos
xbuf90 vdd 0 qp qn spine90 ibbuf cml2cmos
xbuf180 vdd 0 in ip spine180 ibbuf cml2cmos
xbuf270 vdd 0 qn qp spine270 ibbuf cml2cmos
xbufclk vdd 0 ip in clk ibbuf cml2cmos
xbufdummy vdd 0 qp qn dummy ibbuf cml2cmos

* SPINES
.include benches/spine.inc
xspine0 spine0 ph0 0 spine
xspine90 spine90 ph90 0 spine
xspine180 spine180 ph180 0 spine
xspine270 spine270 ph270 0 spine

* DIVIDER CLOCK LOADS
* Both clock converters carry the divider and flop inputs of the top level. These are held in reset or
* sample vss, as the top level's dummy copies are, so the feedback chain does not toggle in this run.
xdiv2 vdd 0 clk 0 clk800 tspc_div2
xretime vdd 0 clk 0 fbq retime_ff
xdiv2dummy vdd 0 dummy 0 dummy800 tspc_div2
xretimedummy vdd 0 dummy 0 dummyq retime_ff

* CHARGE KICKS
* A bench stimulus, not a part of the IP: short current pulses from ground into ta alone, one per kick.
* By the tank's symmetry tb's response is ta's half a cycle later, and the common mode is kept.
{kicks}

* Start from a differential kick to shorten the start-up. The kick and the tail's step as the tank grows
* carry the tail gate, whose filter takes microseconds, tens of millivolts off its operating point through
* the tail device's capacitances. mercer.bench.noise finds that shift in an unkicked run and starts the gate
* against it (gateop from the operating point, gateshift), so that the gate runs at ib as in lock. The default
* holds the gate low, and a run that sets neither has no oscillation to measure.
.param gateop=0 gateshift=0
.ic v(ta)={vdd/2+0.1} v(tb)={vdd/2-0.1} v(xvco.gate)={gateop+gateshift}
.options method=trap

.control
{control}
.endc
