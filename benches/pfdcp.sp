* pfdcp: static phase error of pfd, cp and lf at one vctrl point
.param point={vdd/2} skew=0 period=10n edge=40p start=2n
* Tight truncation and tolerance, because at ff_cold the step placement at the pump's edges otherwise
* moves the net charge of a cycle by up to 1 fC, about 4 ps of skew. At reltol=5e-5 the truncation control
* alone keeps that noise as low as a 10 ps maximum step did, so the step can grow between the pulses.
* KLU runs a transient about a tenth faster than the default solver and moves its charge by under 3 aC.
.options method=trap reltol=5e-5 trtol=1 klu

* SUPPLY AND CONTROLS
* The pfd and cp have their own supply source, so its current is their power alone.
vsupply vdd 0 {vdd}
vpower vpc 0 {vdd}
ven en 0 {vdd}
* The pump and filter run at the loop's reset codes, which mercer.bench.pfdcp writes in as icp2 to rsel0.
vi2 i2 0 {vdd*icp2}
vi1 i1 0 {vdd*icp1}
vi0 i0 0 {vdd*icp0}
vr2 r2 0 {vdd*rsel2}
vr1 r1 0 {vdd*rsel1}
vr0 r0 0 {vdd*rsel0}
vhold hold 0 0
vclr clr 0 0

* BIAS, UNUSED OUTPUTS INTO THEIR BLOCKS' DIODES
xbias vdd 0 en ib_vco ib_cp ib_cml ib_buf bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode like the blocks' own
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode like the blocks' own
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode like the blocks' own

* CLOCKS
* Each clock passes a 100 ohm source into two kit inverters, as the retiming flop and the reference pad would drive it.
* These inverters get mismatch too, so the skew is read where ref and fb reach the pfd, not at the sources.
vref refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb fbsrc 0 pulse(0 {vdd} {start+skew} {edge} {edge} {period/2-edge} {period})
rref refsrc refin 100
rfb fbsrc fbin 100
xrefa vdd 0 refin refb pfdcp_inverter
xrefb vdd 0 refb ref pfdcp_inverter
xfba vdd 0 fbin fbb pfdcp_inverter
xfbb vdd 0 fbb fb pfdcp_inverter

* DEVICES UNDER TEST
xpfd vpc 0 ref fb en up upb dn dnb pfd
xcp vpc 0 up upb dn dnb vctrl ib_cp i2 i1 i0 cp
xlf vdd 0 vctrl r2 r1 r0 hold lf

* LOCK DETECTOR AS A LOAD ON UP AND DN
* It sits on the plain supply, so the pfd and cp power stays their own.
xlock vdd 0 up dn clr wide lock_win
.ic v(vctrl)={point} v(xlf.c1)={point}

* SAVED VECTORS
* Only what the bench measures is kept, which runs a transient about 7 % faster with the same figures.
.save v(vctrl) v(xlf.c1) i(vpower) v(ref) v(fb) v(up) v(dn)

.subckt pfdcp_inverter vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fo4 delay near 50 ps
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
.ends pfdcp_inverter
