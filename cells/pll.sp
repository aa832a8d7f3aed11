.subckt pll vdd vss en rstb ref pfd_en hold b5 b4 b3 b2 b1 b0 i2 i1 i0 r2 r1 r0 clr ph0 ph90 ph180 ph270 fb wide above below vctrl

* BIAS
xbias vdd vss en ib_vco ib_cp ib_cml ib_buf bias

* OSCILLATOR
xcoil ta tb vss coil
* hold also closes the bypass of the tail's gate filter, so the gate settles during the warm-up and
* the band search and the filter is whole once the loop closes.
xvco vdd vss ta tb vctrl b5 b4 b3 b2 b1 b0 ib_vco hold vco

* QUADRATURE DIVIDER
xquad vdd vss ta tb ip in qp qn ib_cml cml_div2

* CONVERTERS
* The bias cell sources 6 x 20 uA on ib_buf, and the six equal input diodes of the
* converters share it, so all six ib ports sit on the one net.
xbuf0 vdd vss ip in spine0 ib_buf cml2cmos
xbuf90 vdd vss qp qn spine90 ib_buf cml2cmos
xbuf180 vdd vss in ip spine180 ib_buf cml2cmos
xbuf270 vdd vss qn qp spine270 ib_buf cml2cmos
xbufclk vdd vss ip in clk ib_buf cml2cmos
xbufdummy vdd vss qp qn dummy ib_buf cml2cmos

* SPINE MODEL
* Receiver wiring, not drawn here. The deck that holds this cell includes the spine subcircuit
* (benches/spine.inc), which the benches share.
xspine0 spine0 ph0 vss spine
xspine90 spine90 ph90 vss spine
xspine180 spine180 ph180 vss spine
xspine270 spine270 ph270 vss spine

* DUMMY LOAD
* Copies of the divider clock's two loads on the Q converter, so I and Q see equal loads.
* The copy of the divider is held in reset and the copy of the flop samples vss, so neither toggles.
xdummydiv vdd vss dummy vss dummy800 tspc_div2
xdummyflop vdd vss dummy vss dummyfb retime_ff

* FEEDBACK DIVIDER
xdiv2 vdd vss clk rstb clk800 tspc_div2
xcount vdd vss clk800 rstb clk100 tspc_cnt8
xretime vdd vss clk clk100 fb retime_ff

* DETECTOR, PUMP AND FILTER
xpfd vdd vss ref fb pfd_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl ib_cp i2 i1 i0 cp
xlf vdd vss vctrl r2 r1 r0 hold lf

* MONITORS
xlock vdd vss up dn clr wide lock_win
xwindow vdd vss vctrl above below vwin

.ends pll
