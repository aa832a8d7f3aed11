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

* OSCILLATOR NEAR 3.2 GHZ, TUNING AT MID-RAIL
* mercer.bench.quad writes in the band that the project's band search finds for 3.2 GHz at
* this corner and sample, so the phases are judged at the operating frequency, and the tank
* common mode and tail level of the search's loaded point near the lock point of the band.
.param band={band} common={common} tail={tail}
vtune tune 0 {vdd/2}
rtune tune vctrl 4k
vb5 b5 0 {vdd*(floor(band/32)-2*floor(band/64))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ibvco vco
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
rspine0a spine0 spine0m1 16.67
cspine0a spine0m1 0 83.3f
rspine0b spine0m1 spine0m2 16.67
cspine0b spine0m2 0 83.3f
rspine0c spine0m2 ph0 16.67
cspine0c ph0 0 83.3f
rspine90a spine90 spine90m1 16.67
cspine90a spine90m1 0 83.3f
rspine90b spine90m1 spine90m2 16.67
cspine90b spine90m2 0 83.3f
rspine90c spine90m2 ph90 16.67
cspine90c ph90 0 83.3f
rspine180a spine180 spine180m1 16.67
cspine180a spine180m1 0 83.3f
rspine180b spine180m1 spine180m2 16.67
cspine180b spine180m2 0 83.3f
rspine180c spine180m2 ph180 16.67
cspine180c ph180 0 83.3f
rspine270a spine270 spine270m1 16.67
cspine270a spine270m1 0 83.3f
rspine270b spine270m1 spine270m2 16.67
cspine270b spine270m2 0 83.3f
rspine270c spine270m2 ph270 16.67
cspine270c ph270 0 83.3f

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

.control
set noaskquit
tran 1p 16n 0 3.1p

* MEASUREMENT WINDOW
* Ten periods of ph0 from 8 ns, after the oscillator amplitude and the converter bias have settled.
let start = 8n
let periods = 10
let failed = 0
meas tran supply avg v(vdd) from=1n to=2n
let half = supply / 2

* EDGES
let first = -1
let last = -1
let delay90 = 0
let delay180 = 0
let delay270 = 0
let high0 = 0
let high90 = 0
let high180 = 0
let high270 = 0
let next = start
let k = 0
while k < periods + 1
  let edge0 = -1
  meas tran edge0 when v(ph0)=$&half rise=1 from=$&next
  if edge0 < 0
    let failed = 1
    break
  end
  if k = 0
    let first = edge0
  end
  let last = edge0
  let next = edge0 + 10p
  if k < periods
    let fall0 = -1
    let edge90 = -1
    let fall90 = -1
    let edge180 = -1
    let fall180 = -1
    let edge270 = -1
    let fall270 = -1
    meas tran fall0 when v(ph0)=$&half fall=1 from=$&edge0
    meas tran edge90 when v(ph90)=$&half rise=1 from=$&edge0
    meas tran fall90 when v(ph90)=$&half fall=1 from=$&edge90
    meas tran edge180 when v(ph180)=$&half rise=1 from=$&edge0
    meas tran fall180 when v(ph180)=$&half fall=1 from=$&edge180
    meas tran edge270 when v(ph270)=$&half rise=1 from=$&edge0
    meas tran fall270 when v(ph270)=$&half fall=1 from=$&edge270
    if fall0 < 0 | edge90 < 0 | fall90 < 0 | edge180 < 0 | fall180 < 0 | edge270 < 0 | fall270 < 0
      let failed = 1
      break
    end
    let delay90 = delay90 + edge90 - edge0
    let delay180 = delay180 + edge180 - edge0
    let delay270 = delay270 + edge270 - edge0
    let high0 = high0 + fall0 - edge0
    let high90 = high90 + fall90 - edge90
    let high180 = high180 + fall180 - edge180
    let high270 = high270 + fall270 - edge270
  end
  let k = k + 1
end

* FIGURES
* A failed edge leaves the figures unprinted, so the rows fail rather than read stale values.
if failed = 0
  let period = (last - first) / periods
  let scale = 360 / periods / period
  let offset90 = delay90 * scale - 90
  let offset180 = delay180 * scale - 180
  let offset270 = delay270 * scale - 270
  let error0 = abs(offset90 + offset180 + offset270) / 3
  let error90 = abs(offset90)
  let error180 = abs(offset180)
  let error270 = abs(offset270)
  let duty0 = high0 / periods / period * 100
  let duty90 = high90 / periods / period * 100
  let duty180 = high180 / periods / period * 100
  let duty270 = high270 / periods / period * 100
  let frequency = 1e-9 / period
  echo "ph0_frequency_ghz = $&frequency"
  echo "phase_error_deg = $&error0"
  echo "phase_error_deg = $&error90"
  echo "phase_error_deg = $&error180"
  echo "phase_error_deg = $&error270"
  echo "duty_pct = $&duty0"
  echo "duty_pct = $&duty90"
  echo "duty_pct = $&duty180"
  echo "duty_pct = $&duty270"
else
  echo "quad: an edge of a phase is missing in the window"
end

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
