* vctrl_impedance: filter impedance at vctrl with the oscillator's tuning port, the pump and vwin attached
.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0 vlock={vdd/2} rbit2=0 rbit1=1 rbit0=1

* SUPPLY AND CONTROLS FROM THE LOGIC
* Band code, pump code and the rsel code under test, with hold and pfd_en low as in lock. The characterisation writes the loop's reset pump code into vi2 to vi0.
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vb5 b5 0 {vdd*code5}
vb4 b4 0 {vdd*code4}
vb3 b3 0 {vdd*code3}
vb2 b2 0 {vdd*code2}
vb1 b1 0 {vdd*code1}
vb0 b0 0 {vdd*code0}
vi2 i2 0 0
vi1 i1 0 {vdd}
vi0 i0 0 {vdd}
vr2 r2 0 {vdd*rbit2}
vr1 r1 0 {vdd*rbit1}
vr0 r0 0 {vdd*rbit0}
vhold hold 0 0
vpfden pfden 0 0
vref ref 0 0
vfb fb 0 0

* BIAS
xbias vdd 0 en ib_vco ib_cp ib_cml ib_buf bias
xsinkcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ stands for the divider input, no load on vctrl
xsinkbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ stands for the converter inputs, no load on vctrl

* BLOCKS ON VCTRL
* The pfd held in reset keeps UP and DN low, the pump's state between its pulses in lock.
xcoil ta tb 0 coil
xvco vdd 0 ta tb vctrl b5 b4 b3 b2 b1 b0 ib_vco hold vco
xpfd vdd 0 ref fb pfden up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp i2 i1 i0 cp
xlf vdd 0 vctrl r2 r1 r0 hold lf
xwindow vdd 0 vctrl above below vwin

* PROBE
* The source sets the lock point and measures the current that the network at vctrl takes.
vprobe vctrl 0 dc {vlock} ac 1

.control
{control}
.endc
.end
