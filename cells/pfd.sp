.subckt pfd vdd vss ref fb en up upb dn dnb

* REFERENCE FLOP, D TIED HIGH
xmpr1 rs rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series reset guard, 2:1 against nfet pull-down, doubled for delay matching
xmpr2 ra ref rs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges the latch node while the clock is low, doubled for delay matching
xmnr1 ra rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset discharge, fastest path to clear, doubled for delay matching
xmpr3 bu ra vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores the output node after reset, sets the pulse end, doubled for delay matching
xmnr2 bu ref rm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock half of the evaluate stack, 2x for the series pair, doubled for delay matching
xmnr3 rm ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch half of the evaluate stack, doubled for delay matching
cwra ra vss 1f $ wire estimate
cwrs rs vss 0.5f $ wire estimate
cwrm rm vss 0.5f $ wire estimate
cwbu bu vss 2f $ wire estimate

* UP OUTPUTS
xmnrt bu vdd rt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on gate, matches the inverter on the up path, doubled for delay matching
xmprt bu vss rt vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on gate, pmos half, doubled for delay matching
xmnr5 ri bu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter on the other path, doubled for delay matching
xmpr5 ri bu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet for equal edges, doubled for delay matching
xmnrupa ru ri vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ edge balance of up and upb, set for the flattest static phase error, doubled for delay matching
xmprupa ru ri vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ edge balance of up and upb, set for the flattest static phase error, doubled for delay matching
xmnrupb up ru vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ final driver, 30 ps edges into the switch gates, doubled for delay matching
xmprupb up ru vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x nfet for equal edges, doubled for delay matching
xmnrupba rv rt vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ edge balance of up and upb, set for the flattest static phase error, doubled for delay matching
xmprupba rv rt vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ edge balance of up and upb, set for the flattest static phase error, doubled for delay matching
xmnrupbb upb rv vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ final driver, 30 ps edges into the switch gates, doubled for delay matching
xmprupbb upb rv vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x nfet for equal edges, doubled for delay matching
cwru ru vss 0.5f $ wire estimate
cwrv rv vss 0.5f $ wire estimate
cwrt rt vss 0.5f $ wire estimate
cwri ri vss 0.5f $ wire estimate
cwup up vss 3f $ wire estimate
cwupb upb vss 3f $ wire estimate

* FEEDBACK FLOP, D TIED HIGH
xmpf1 fs rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series reset guard, 2:1 against nfet pull-down, doubled for delay matching
xmpf2 fa fb fs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharges the latch node while the clock is low, doubled for delay matching
xmnf1 fa rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset discharge, fastest path to clear, doubled for delay matching
xmpf3 bd fa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores the output node after reset, sets the pulse end, doubled for delay matching
xmnf2 bd fb fm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock half of the evaluate stack, 2x for the series pair, doubled for delay matching
xmnf3 fm fa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch half of the evaluate stack, doubled for delay matching
cwfa fa vss 1f $ wire estimate
cwfs fs vss 0.5f $ wire estimate
cwfm fm vss 0.5f $ wire estimate
cwbd bd vss 2f $ wire estimate

* DN OUTPUTS
xmnft bd vdd ft vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on gate, matches the inverter on the dn path, doubled for delay matching
xmpft bd vss ft vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on gate, pmos half, doubled for delay matching
xmnf5 fi bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter on the other path, doubled for delay matching
xmpf5 fi bd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x nfet for equal edges, doubled for delay matching
xmnfdna fu fi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ edge balance of dn and dnb, set for the flattest static phase error, doubled for delay matching
xmpfdna fu fi vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ edge balance of dn and dnb, set for the flattest static phase error, doubled for delay matching
xmnfdnb dn fu vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ final driver, 30 ps edges into the switch gates, doubled for delay matching
xmpfdnb dn fu vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x nfet for equal edges, doubled for delay matching
xmnfdnba fv ft vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ edge balance of dn and dnb, set for the flattest static phase error, doubled for delay matching
xmpfdnba fv ft vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ edge balance of dn and dnb, set for the flattest static phase error, doubled for delay matching
xmnfdnbb dnb fv vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ final driver, 30 ps edges into the switch gates, doubled for delay matching
xmpfdnbb dnb fv vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x nfet for equal edges, doubled for delay matching
cwfu fu vss 0.5f $ wire estimate
cwfv fv vss 0.5f $ wire estimate
cwft ft vss 0.5f $ wire estimate
cwfi fi vss 0.5f $ wire estimate
cwdn dn vss 3f $ wire estimate
cwdnb dnb vss 3f $ wire estimate

* RESET
* rst = NOT((bu OR bd) AND en), one gate with no delay chain. The series pmos and the flops' own reset give about
* 200 ps of overlap at tt, and the pump's charge stays linear through zero at that width.
xmpo1 rsto bu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, 3 um sets the overlap near 200 ps at tt
xmpo2 rst bd rsto vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmpo1
xmpo3 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds both flops in reset while en is low, static
xmno1 rst bu rstn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the reset once a flop is cleared, no faster than the flops' own reset discharge
xmno2 rst bd rstn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmno1
xmno3 rstn en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ en in series, 2x for the stack
cwrsto rsto vss 0.5f $ wire estimate
cwrstn rstn vss 0.5f $ wire estimate
cwrst rst vss 3f $ wire estimate
.ends pfd
