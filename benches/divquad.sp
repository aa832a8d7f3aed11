* divquad: quadrature phases and duty cycle of cml_div2 and its six converters, driven through the tank's impedance

* SUPPLY
vsupply vdd 0 {vdd}

* TANK
* The coil model resonated at 3.2 GHz and driven by a sine current at 3.2 GHz into each end (the
* stimulus). The divider sees the tank's impedance at the clock and a tank's short at its harmonics,
* as in the product. The current is set before the transient from an AC analysis of the tank with
* its loads, so each side swings 0.56 V at every corner, the least that the transistor tank gives
* (ss_hot, quad bench), where the divider's amplitude margin is thinnest.
.include cells/coil.sp
xcoil ta tb 0 coil
idrivep 0 ta dc 0 ac 1 sin(0 1m 3.2g 0 0 0)
idriven 0 tb dc 0 ac 1 180 sin(0 1m 3.2g 0 0 180)
* Bench elements: the tank's capacitance as the band search leaves it, resonant at 3.2 GHz at every
* corner, so a plain C. The product's MIM bank moves 11 % with the kit's capacitor corner and the
* search takes that out. A fixed kit capacitor here put 48 degrees on the tank at ss_hot and ff_cold.
.param ctune={2/(pow(2*3.14159265*3.2g, 2)*2.0n*coil_l_scale) - 93f}
ctunep ta 0 {ctune} $ 2.47 pF a side resonates 2.0 nH times coil_l_scale, less the coil's 40 fF and the 53 fF that zeroes the tank's phase at tt
ctunen tb 0 {ctune} $ matches ctunep
* Bench elements: the oscillator pair's DC path to the tank's common mode in the quad bench at tt.
* 10 kohm a side loads the 200 ohm tank by 2 %. The divider is AC-coupled, so the level hardly matters.
vcommon common 0 0.97
rcommonp ta common 10k
rcommonn tb common 10k

* BIAS
* The bias cell is not part of this configuration. A 20 uA reference into a diode like its core
* (xmp1) feeds copies like its outputs, so ib sees the bias cell's output impedance and headroom.
iref mirror 0 20u
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ as xmp1 of the bias cell, 20 uA
xibcml ibcml mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ as xo_cml, 20 uA
xibbuf ibbuf mirror vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=6 ad=27.8 as=37.1 pd=1.74 ps=66.3 $ as xo_buf, 120 uA for the six converters' diodes
cwibcml ibcml 0 5f $ wire estimate, bias cell to the divider
cwibbuf ibbuf 0 10f $ wire estimate, bias cell to the six converters

* QUADRATURE DIVIDER
xquad vdd 0 ta tb ip in qp qn ibcml cml_div2

* CONVERTERS
* All six input diodes share ibbuf, as in the top level.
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

* DIVIDER CLOCK AND ITS DUMMY
* tspc_div2 and retime_ff are not part of this configuration, so their clock gates stand as one
* inverter of the same widths on each of clk and dummy, which keeps I and Q loaded alike.
.subckt clockload vdd vss clk
xp out clk vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.65 as=1.31 pd=0.58 ps=5.66 $ clock pfets of tspc_div2 (1 and 1 um) and retime_ff (1.5 and 1 um)
xn out clk vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=0.58 ps=4.52 $ clock nfets of tspc_div2 and retime_ff, four of 0.84 um
cwout out vss 2f $ wire estimate
.ends clockload
xloadclk vdd 0 clk clockload
xloaddummy vdd 0 dummy clockload
cwclk clk 0 5f $ wire estimate, converter to the divider and the flop
cwdummy dummy 0 5f $ wire estimate, as cwclk

* KLU as in the quad bench.
.options method=trap klu

.control
set noaskquit

* DRIVE LEVEL
let swing = 0.56
ac lin 1 3.2g 3.2g
let impedance = mag(v(ta) - v(tb)) / 2
let angle = cph(v(ta) - v(tb)) * 180 / pi
let drive = swing / impedance
echo "divquad: tank $&impedance ohm a side at $&angle deg, drive $&drive A"
alter @idrivep[sin] = [ 0 $&drive 3.2g 0 0 0 ]
alter @idriven[sin] = [ 0 $&drive 3.2g 0 0 180 ]

tran 1p 16n 0 3.1p

* PHASES AND DUTY CYCLE
* The quad bench measures with the same lines.
.include benches/phases.inc

* TANK SWING
meas tran tankhigh max v(ta) from=$&start to=16n > /dev/null
meas tran tanklow min v(ta) from=$&start to=16n > /dev/null
let tankswing = (tankhigh - tanklow) / 2
echo "divquad: tank swing $&tankswing V a side"
.endc
.end
