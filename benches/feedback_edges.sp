* feedback_edges: clock converter, retiming flop and pfd switching around one locked fb edge
.param vtune={vdd/2} icp2=0 icp1=1 icp0=1 tdata=8n tref=8.5n period=625p edge=40p swing=0.44

* SUPPLY AND BIAS
* Unused bias outputs go into diodes like their blocks' own, and ib_buf feeds five more converter diodes.
vsupply vdd 0 {vdd}
xbias vdd 0 vdd ibvco ibcp ibcml ibbuf bias
xdvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode like the vco's own
xdcml ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode like the divider's own
xdbuf1 ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input diode of another converter
xdbuf2 ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input diode of another converter
xdbuf3 ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input diode of another converter
xdbuf4 ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input diode of another converter
xdbuf5 ibbuf ibbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input diode of another converter
xcbuf ibbuf 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ their five 50 fF decoupling caps

* DIVIDER CLOCK
* The quadrature divider's levels through its 550 ohm loads into the clock converter.
vinp inpsrc 0 pulse({vdd-swing} {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
vinn innsrc 0 pulse({vdd} {vdd-swing} 0.2n {edge} {edge} {period/2-edge} {period})
rinp inpsrc inp 550
rinn innsrc inn 550
xbufclk vdd 0 inp inn clk ibbuf cml2cmos
xdiv2 vdd 0 clk 0 clk800 tspc_div2

* COUNTER DATA AND RETIMING
* The counter output stands as a source through two kit inverters, changing where the counter's does.
vdata datasrc 0 pulse(0 {vdd} {tdata} {edge} {edge} 5n 10n)
rdata datasrc datain 100
xdata1 vdd 0 datain datab edges_inverter
xdata2 vdd 0 datab count edges_inverter
xretime vdd 0 clk count fb retime_ff

* REFERENCE
vref refsrc 0 pulse(0 {vdd} {tref} {edge} {edge} 5n 10n)
rref refsrc refin 100
xref1 vdd 0 refin refb edges_inverter
xref2 vdd 0 refb ref edges_inverter

* DETECTOR WITH ITS LOADS
* In lock the filter holds vctrl through a pulse, so a source stands in for it.
* The retiming flop can start with fb high (ss at -20 C does), which would leave dn set from the start with no
* rising edge to trace, so en is released at 2 ns, after fb has fallen and long before the traced edges.
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
xpfd vdd 0 ref fb en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl ibcp i2 i1 i0 cp
xlock vdd 0 up dn 0 wide lock_win
vi2 i2 0 {vdd*icp2}
vi1 i1 0 {vdd*icp1}
vi0 i0 0 {vdd*icp0}
vctrl vctrl 0 {vtune}

.subckt edges_inverter vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fo4 delay near 50 ps
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for equal edges
.ends edges_inverter

.options method=trap

.control
{control}
.endc
