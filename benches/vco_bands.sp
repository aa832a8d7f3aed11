* vco_bands: oscillator frequency against band code and tuning voltage
.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0 vtune={vdd/2} common={vdd/2} tail=0.5

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}
xbias vdd 0 vdd ibvco ibcp ibcml ibbuf bias
xsinkcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsinkbuf ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* TUNING
* A stiff feed holds vctrl while the tank starts, so each point is read at its own tuning voltage.
* The loaded deck carries the filter.
vtune tune 0 {vtune}
rtune tune vctrl 100

* BAND CODE
vb5 b5 0 {vdd*code5}
vb4 b4 0 {vdd*code4}
vb3 b3 0 {vdd*code3}
vb2 b2 0 {vdd*code2}
vb1 b1 0 {vdd*code1}
vb0 b0 0 {vdd*code0}

* OSCILLATOR, COIL AND DIVIDER LOAD
* The tail filter's bypass is closed, as during the band search. The tail's dc point is the same open.
xvco vddcore 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco vdd vco
xcoil ta tb 0 coil
xdivider vdd 0 ta tb ip in qp qn ibcml cml_div2
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f

* START
* The tank starts from its operating common mode with a 10 mV kick, and the vco tail node from its
* running level, as the run before found it. A larger kick, or a tail left at its operating
* point, throws the tail's gate filter off by millivolts, and the oscillator then runs up to
* 20 MHz slow for hundreds of nanoseconds.
.ic v(ta)={common+0.01} v(tb)={common-0.01} v(xvco.tail)={tail}
* KLU runs this deck about a tenth faster than the default solver, with the same frequencies to 0.01 MHz.
* At ff_cold Newton, dynamic gmin and source stepping fail on the operating point under these .ic
* lines, and ngspice's transient fallback drops them, so the tank and tail start cold. Fifty steps of
* the older gmin stepping find it with them.
.options method=trap klu gminsteps=50
* Only what the benches read is kept, which runs a point about 7 % faster with the same frequencies.
.save v(ta) v(tb) i(vcore) v(vctrl) v(xvco.tail)

.control
{points}
.endc
