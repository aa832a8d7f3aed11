.subckt lock_win vdd vss up dn clr wide

* UP AND DN DIFFER
* xb falls only while exactly one input is high, so the overlap of UP and DN while the pfd resets never charges rc.
xin_un upn up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the PFD
xin_up upn up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
xin_dn dnn dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xin_un
xin_dp dnn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xin_up
xeq_pa eqh upn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ both high, series pair, four times the nfet
xeq_pb xb dnn eqh vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as xeq_pa
xeq_pc eql up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ both low, series pair, four times the nfet
xeq_pd xb dn eql vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as xeq_pc
xne_na xb up neu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ UP alone, series pair, twice the minimum
xne_nb neu dnn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xne_na
xne_nc xb dn ned vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ DN alone, series pair, twice the minimum
xne_nd ned upn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xne_nc

* PULSE-WIDTH RC
* The capacitor is a pfet gate held in inversion, because its oxide corner runs against the
* res_high_po corner. A cap_mim_m3_1 adds its own +-11 % instead and spreads the delay 2.1 times
* from ff_cold to ss_hot, against 1.6 times here.
xrc_p rcm xb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 1 kohm on, so its hot mobility moves the RC little
xrc_r rcm rc vss sky130_fd_pr__res_high_po w=0.35 l=17.9 $ 18.8 kohm, with 23 fF of gate and 2 fF of wire centres the threshold near 0.5 ns
xrc_c vdd rc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor to vdd, inverted over most of the swing to the trip point, about 23 fF
xrc_n rc xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets rc in about 50 ps once the inputs agree again

* THRESHOLD
xtr_n setb rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, trip near vdd/2 with the pfet
xtr_p setb rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* CLEAR PHASES
xcl_n clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clr is slow
xcl_p clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* DETECTOR A, COLLECTS WHILE CLR IS LOW
* sa = NOR(setb, clr)
xsa_pa sam setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xsa_pb sa clr sam vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xsa_na sa setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsa_nb sa clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* qa = NOR(clr, qan)
xqa_pa qam clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqa_pb qa qan qam vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqa_na qa clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqa_nb qa qan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* qan = NOR(sa, qa)
xqan_pa qanm sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqan_pb qan qa qanm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqan_na qan sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqan_nb qan qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* DETECTOR B, COLLECTS WHILE CLR IS HIGH
* sb = NOR(setb, clrb)
xsb_pa sbm setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xsb_pb sb clrb sbm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xsb_na sb setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsb_nb sb clrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* qb = NOR(clrb, qbn)
xqb_pa qbm clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqb_pb qb qbn qbm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqb_na qb clrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqb_nb qb qbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* qbn = NOR(sb, qb)
xqbn_pa qbnm sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqbn_pb qbn qb qbnm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, four times the nfet
xqbn_na qbn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqbn_nb qbn qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* COLLECTING DETECTOR TO WIDE
* ma = NAND(qa, clrb)
xma_pa ma qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up, as the nfets
xma_pb ma clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up, as the nfets
xma_na ma qa mam vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the minimum
xma_nb mam clrb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the minimum
* mb = NAND(qb, clr)
xmb_pa mb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up, as the nfets
xmb_pb mb clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up, as the nfets
xmb_na mb qb mbm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the minimum
xmb_nb mbm clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the minimum
* wide = NAND(ma, mb)
xw_pa wide ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up, as the nfets
xw_pb wide mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up, as the nfets
xw_na wide ma wm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the minimum
xw_nb wm mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, twice the minimum

* WIRES
cwupn upn vss 1f $ wire estimate
cwdnn dnn vss 1f $ wire estimate
cweqh eqh vss 0.5f $ wire estimate
cweql eql vss 0.5f $ wire estimate
cwneu neu vss 0.5f $ wire estimate
cwned ned vss 0.5f $ wire estimate
cwxb xb vss 1f $ wire estimate
cwrcm rcm vss 1f $ wire estimate
cwrc rc vss 1f $ wire estimate
cwsetb setb vss 1f $ wire estimate
cwclrb clrb vss 1f $ wire estimate
cwsa sa vss 1f $ wire estimate
cwqa qa vss 1f $ wire estimate
cwqan qan vss 1f $ wire estimate
cwsb sb vss 1f $ wire estimate
cwqb qb vss 1f $ wire estimate
cwqbn qbn vss 1f $ wire estimate
cwma ma vss 1f $ wire estimate
cwmb mb vss 1f $ wire estimate
.ends lock_win
