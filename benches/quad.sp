* quad: quadrature phases and duty cycle at the spine ends, transistor oscillator, divider and converters

* SUPPLIES
vsupply vdd 0 {vdd}
vdivider vdddiv 0 {vdd}
vconv0 vddc0 0 {vdd}
vconv90 vddc90 0 {vdd}
vconv180 vddc180 0 {vdd}
vconv270 vddc270 0 {vdd}
vconvclk vddcclk 0 {vdd}
vconvdummy vddcdummy 0 {vdd}

* BIAS
* The pump output is terminated in a diode like the pump's own input.
xbias vdd 0 vdd ibvco ibcp ibcml ibbuf bias
xsinkcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* OSCILLATOR AT 3.2 GHZ
* mercer.bench.quad writes in the band that the loop's characterisation chooses for 3.2 GHz at
* this corner and sample, the tuning voltage at which that band runs 3.2 GHz here, and the tank
* common mode and tail level of the search's loaded point near the lock point of the band.
.param band={band} common={common} tail={tail} vtune={vtune}
vtune tune 0 {vtune}
rtune tune vctrl 4k
vb5 b5 0 {vdd*(floor(band/32)-2*floor(band/64))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco vdd vco
xcoil ta tb 0 coil

* QUADRATURE DIVIDER
xquad vdddiv 0 ta tb ip in qp qn ibcml cml_div2

* CONVERTERS
* All six input diodes share ibbuf, as in the top level.
xbuf0 vddc0 0 ip in spine0 ibbuf cml2cmos
xbuf90 vddc90 0 qp qn spine90 ibbuf cml2cmos
xbuf180 vddc180 0 in ip spine180 ibbuf cml2cmos
xbuf270 vddc270 0 qn qp spine270 ibbuf cml2cmos
xbufclk vddcclk 0 ip in clk ibbuf cml2cmos
xbufdummy vddcdummy 0 qp qn dummy ibbuf cml2cmos

* SPINES
.include benches/spine.inc
xspine0 spine0 ph0 0 spine
xspine90 spine90 ph90 0 spine
xspine180 spine180 ph180 0 spine
xspine270 spine270 ph270 0 spine

* DIVIDER CLOCK AND ITS DUMMY
* The dummy converter carries a copy of the divider clock load, so I and Q are loaded alike. As in
* the top level, the copy of the divider is held in reset and the copy of the flop samples vss.
xdiv2 vdd 0 clk vdd clk800 tspc_div2
xretime vdd 0 clk clk800 retimed retime_ff
xdiv2dummy vdd 0 dummy 0 dummy800 tspc_div2
xretimedummy vdd 0 dummy 0 dummyretimed retime_ff

* START
* As in the search, a 10 mV kick from the operating common mode with the tail at its running level,
* so the tank runs at the frequency that the search read.
.ic v(ta)={common+0.01} v(tb)={common-0.01} v(xvco.tail)={tail}
* KLU runs this deck a tenth faster than the default solver, with the same figures to every printed digit.
.options method=trap klu
* Only the phases, the supply and the measured supply currents are kept.
.save v(ph0) v(ph90) v(ph180) v(ph270) v(vdd) i(vdivider) i(vconv0) i(vconv90) i(vconv180) i(vconv270)
+ i(vconvclk) i(vconvdummy)

.control
set noaskquit
tran 1p 16n 0 3.1p

* PHASES AND DUTY CYCLE
* The divquad bench measures with the same lines. signoff's start-up file puts the project's root
* on the sourcepath, where ngspice finds both included files from the run folder.
.include benches/phases.inc

* POWER
* Averaged over the whole periods of the window, or to the end of the run where edges are missing.
let stop = 16n
if failed = 0
  let stop = last
end
meas tran currentdiv avg i(vdivider) from=$&start to=$&stop
meas tran current0 avg i(vconv0) from=$&start to=$&stop
meas tran current90 avg i(vconv90) from=$&start to=$&stop
meas tran current180 avg i(vconv180) from=$&start to=$&stop
meas tran current270 avg i(vconv270) from=$&start to=$&stop
meas tran currentclk avg i(vconvclk) from=$&start to=$&stop
meas tran currentdummy avg i(vconvdummy) from=$&start to=$&stop
let powerdiv = -currentdiv * supply * 1000
let power0 = -current0 * supply * 1000
let power90 = -current90 * supply * 1000
let power180 = -current180 * supply * 1000
let power270 = -current270 * supply * 1000
let powerclk = -currentclk * supply * 1000
let powerdummy = -currentdummy * supply * 1000
echo "cml_div2_power_mw = $&powerdiv"
echo "conv_power_mw = $&power0"
echo "conv_power_mw = $&power90"
echo "conv_power_mw = $&power180"
echo "conv_power_mw = $&power270"
echo "div_conv_power_mw = $&powerclk"
echo "div_conv_power_mw = $&powerdummy"
.endc
.end
