* spur: ripple on vctrl of the pfd, cp and lf in lock, loaded as in the top level
.param point={vdd/2} skew=0 period=10n edge=40p start=2n
.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0 icp2=0 icp1=1 icp0=1 rsel2=0 rsel1=1 rsel0=1
.options method=trap

* SUPPLY AND CONTROLS
* The pfd and cp have their own supply source, so its current is their power alone.
vsupply vdd 0 {vdd}
vpower vpc 0 {vdd}
ven en 0 {vdd}
vi2 i2 0 {vdd*icp2}
vi1 i1 0 {vdd*icp1}
vi0 i0 0 {vdd*icp0}
vr2 r2 0 {vdd*rsel2}
vr1 r1 0 {vdd*rsel1}
vr0 r0 0 {vdd*rsel0}
vhold hold 0 0
vclr clr 0 0
vb5 b5 0 {vdd*code5}
vb4 b4 0 {vdd*code4}
vb3 b3 0 {vdd*code3}
vb2 b2 0 {vdd*code2}
vb1 b1 0 {vdd*code1}
vb0 b0 0 {vdd*code0}

* BIAS
xbias vdd 0 en ib_vco ib_cp ib_cml ib_buf bias
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode like the divider's own
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.03 pd=13.74 ps=17.1 $ the six converter diodes in one

* CLOCKS
* Each clock passes a 100 ohm source into two kit inverters, as the retiming flop and the reference pad would drive it.
vref refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb fbsrc 0 pulse(0 {vdd} {start+skew} {edge} {edge} {period/2-edge} {period})
rref refsrc refin 100
rfb fbsrc fbin 100
xrefa vdd 0 refin refb spur_inverter
xrefb vdd 0 refb ref spur_inverter
xfba vdd 0 fbin fbb spur_inverter
xfbb vdd 0 fbb fb spur_inverter

* DETECTOR, PUMP AND FILTER
xpfd vpc 0 ref fb en up upb dn dnb pfd
xcp vpc 0 up upb dn dnb vctrl ib_cp i2 i1 i0 cp
xlf vdd 0 vctrl r2 r1 r0 hold lf

* LOADS ON VCTRL, UP AND DN
* The tank is shorted across, so it cannot start and its varactors load vctrl as at the oscillator's
* operating point, the load that an AC run of the vco cell shows.
xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ib_vco hold vco
vtank ta tb 0
xlock vdd 0 up dn clr wide lock_win
xwindow vdd 0 vctrl above below vwin
.ic v(vctrl)={point} v(xlf.c1)={point}

.subckt spur_inverter vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fo4 delay near 50 ps
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
.ends spur_inverter
