.subckt cp vdd vss up upb dn dnb vctrl ib i2 i1 i0

* NMOS REFERENCE AND CASCODE BIAS
xrbn ib ngate vss sky130_fd_pr__res_high_po w=0.69 l=29.26 $ ib R sets the sink drains near 0.22 V, low-voltage cascode
xmnrefc ngate ib nrefs vss sky130_fd_pr__nfet_01v8 w=2.13 l=0.25 ad=0.6177 as=0.6177 pd=4.84 ps=4.84 $ cascode at the unit density
xmnref nrefs ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 20 uA at the unit sink density, gm/ID 13, L 1.5 as the sinks
cwngate ngate vss 4f $ wire estimate
cwnrefs nrefs vss 1f $ wire estimate

* PMOS REFERENCE AND CASCODE BIAS
xmnpb vbpc ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 20 uA copy of ib
xrbp pref vbpc vss sky130_fd_pr__res_high_po w=0.69 l=17 $ IR sets the source drains near vdd - 0.19 V, so the cascodes keep their vds at the window's top with low resistors
xmpprefc pref vbpc prefs vdd sky130_fd_pr__pfet_01v8 w=20.8 l=0.25 ad=6.032 as=6.032 pd=42.18 ps=42.18 $ cascode at the unit density
xmppref prefs pref vdd vdd sky130_fd_pr__pfet_01v8 w=15.47 l=0.25 ad=4.4863 as=4.4863 pd=31.52 ps=31.52 $ 20 uA at the unit source density
cwvbpc vbpc vss 3f $ wire estimate
cwpref pref vss 3f $ wire estimate
cwprefs prefs vss 1f $ wire estimate

* UNITY BUFFER ON THE DUMMY NODE
* Both input pairs have both sides folded into vx, so the output current is zero at balance whichever pair works.
* Any UP and DN difference while steered to vx becomes a vx offset of that difference over this stage's gm, and each edge then shares the cascode drain charge across that offset.
* vx must also follow the step that each pulse leaves on vctrl within the cycle, or the charge that pd and nd took from vctrl during the pulse goes to vx, so the stage runs at 50 uA a pair.
xmnt1 t1n ngate vss vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=6 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 50 uA tail
xmn1a f1 vctrl t1n vss sky130_fd_pr__nfet_01v8 w=40 nf=2 l=0.5 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ gm/ID 20 at 25 uA, covers the upper window
xmn1b vx vx t1n vss sky130_fd_pr__nfet_01v8 w=40 nf=2 l=0.5 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ matches mn1a
xmpf1 f1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=46.4 nf=2 l=0.25 ad=13.46 as=13.46 pd=93.96 ps=93.96 $ 60 uA fold source
xmpf1c nf1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=46.4 nf=2 l=0.25 ad=13.46 as=13.46 pd=93.96 ps=93.96 $ fold cascode
xmnf1 nf1 nf1 vss vss sky130_fd_pr__nfet_01v8 w=12 nf=2 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ takes the fold current, long for matching
xmnf1o vx nf1 vss vss sky130_fd_pr__nfet_01v8 w=12 nf=2 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ matches mnf1
xmpx1 x1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=46.4 nf=2 l=0.25 ad=13.46 as=13.46 pd=93.96 ps=93.96 $ 60 uA, cancels the fold source at vx
xmpx1c vx vbpc x1 vdd sky130_fd_pr__pfet_01v8 w=46.4 nf=2 l=0.25 ad=13.46 as=13.46 pd=93.96 ps=93.96 $ cascode, as mpf1c
xmpt1 t1p pref vdd vdd sky130_fd_pr__pfet_01v8 w=38.66 nf=2 l=0.25 ad=11.21 as=11.21 pd=78.48 ps=78.48 $ 50 uA tail from pref
xmp1c nm1 vctrl t1p vdd sky130_fd_pr__pfet_01v8 w=80 nf=2 l=0.5 ad=23.2 as=23.2 pd=161.2 ps=161.2 $ gm/ID 20 at 25 uA, covers the lower window
xmp1d vx vx t1p vdd sky130_fd_pr__pfet_01v8 w=80 nf=2 l=0.5 ad=23.2 as=23.2 pd=161.2 ps=161.2 $ matches mp1c
xmnm1 nm1 nm1 vss vss sky130_fd_pr__nfet_01v8 w=10 nf=2 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ mirror, long for low offset
xmnm1o vx nm1 vss vss sky130_fd_pr__nfet_01v8 w=10 nf=2 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches mnm1
xcvx vx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds vx through an edge, because 0.8 pF slowed vx behind vctrl and cost a tenth of the charge gain
cwt1n t1n vss 2f $ wire estimate
cwt1p t1p vss 2f $ wire estimate
cwf1 f1 vss 2f $ wire estimate
cwnf1 nf1 vss 2f $ wire estimate
cwx1 x1 vss 2f $ wire estimate
cwnm1 nm1 vss 2f $ wire estimate
cwvx vx vss 2f $ wire estimate

* REPLICA AMPLIFIER
* The amplifier steers current into the pgate diode, so pgate stays a low-impedance node and vrep's cap sets the one dominant pole.
* Both sides of both input pairs reach pgate, so its current is zero at balance whichever pair works, and vrep meets vctrl
* at both ends of the window, where one pair alone works.
xmpgd pgs pgate vdd vdd sky130_fd_pr__pfet_01v8 w=69.6 l=0.75 nf=3 ad=13.46 as=13.46 pd=93.96 ps=93.96 $ 30 uA at the unit source density, L as the sources
xmpgdc pgate vbpc pgs vdd sky130_fd_pr__pfet_01v8 w=23.2 l=0.25 ad=6.728 as=6.728 pd=46.98 ps=46.98 $ cascode keeps the diode at the sources' drain voltage
xmnpgc pgate ib pgn vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.25 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ cascode holds the base current against pgate
xmnpg pgn ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 nf=5 ad=3.867 as=3.867 pd=28.6 ps=28.6 $ 33 uA base current, near the diode's unit density, as the amplifier adds none at balance
xmnt2 t2n ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 10 uA tail, half of the reference
xmn2a f2a vrep t2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 at 5 uA, covers the upper window
xmn2b f2 vctrl t2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches mn2a
xmpf2 f2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.25 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ 15 uA fold source
xmpf2c pgate vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.25 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ fold cascode, sources into pgate as vrep rises
xmpt2 t2p pref vdd vdd sky130_fd_pr__pfet_01v8 w=7.73 l=0.25 ad=2.2417 as=2.2417 pd=16.04 ps=16.04 $ 10 uA tail from pref
xmp2c nm2c vctrl t2p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 20 at 5 uA, covers the lower window
xmp2d nm2 vrep t2p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches mp2c
xmnm2 nm2 nm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folds the pmos pair's current
xmnm2o pgate nm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks less from pgate as vrep rises
xmpf2a f2a pref vdd vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.25 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ 15 uA fold source, as mpf2
xmpf2ac nf2a vbpc f2a vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.25 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ fold cascode, as mpf2c
xmnf2a nf2a nf2a vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes the fold current, long for matching
xmnf2ao pgate nf2a vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sinks less from pgate as vrep rises
xmnm2c nm2c nm2c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches mnm2
xmnm2co pm2 nm2c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches mnm2o
xmpm2 pm2 pm2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA at gm/ID near 14, long for matching
xmpm2o pgate pm2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources into pgate as vrep rises
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the replica loop
cwpgate pgate vss 2f $ wire estimate
cwt2n t2n vss 2f $ wire estimate
cwt2p t2p vss 2f $ wire estimate
cwf2 f2 vss 2f $ wire estimate
cwnm2 nm2 vss 2f $ wire estimate
cwf2a f2a vss 2f $ wire estimate
cwnf2a nf2a vss 2f $ wire estimate
cwnm2c nm2c vss 2f $ wire estimate
cwpm2 pm2 vss 2f $ wire estimate
cwvrep vrep vss 2f $ wire estimate
cwpgs pgs vss 2f $ wire estimate
cwpgn pgn vss 2f $ wire estimate

* REPLICA BRANCH, ONE UNIT
xmpr rps pgate vdd vdd sky130_fd_pr__pfet_01v8 w=174 l=0.75 nf=6 ad=33.64 as=33.64 pd=234.3 ps=234.3 $ unit source, 75 uA at gm/ID 14, 29 um fingers as the main units
xmprc rpd vbpc rps vdd sky130_fd_pr__pfet_01v8 w=78 l=0.25 nf=2 ad=22.62 as=22.62 pd=157.16 ps=157.16 $ unit cascode, 1.14 uA/um at 89 uA, the density of ss_hot at 66 uA on 58 um
xmprs vrep vss rpd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ a fifth of the main switch, as code 4 carries five units
xmprsn vrep vdd rpd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nmos half of the always-on gate, a fifth of the main one
xmnrs vrep vdd rnd vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ a fifth of the main switch, as code 4 carries five units
xmnrsp vrep vss rnd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ pmos half of the always-on gate, a fifth of the main one
xmnrc rnd ib rns vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode, 11 uA/um at 89 uA, the density of ss_hot at 66 uA on 6 um
xmnr rns ngate vss vss sky130_fd_pr__nfet_01v8 w=45.6 l=1.5 nf=12 ad=7.714 as=7.714 pd=57.26 ps=57.26 $ unit sink, 75 uA at gm/ID 13, 3.8 um fingers as the main units
cwrps rps vss 1f $ wire estimate
cwrpd rpd vss 1f $ wire estimate
cwrnd rnd vss 1f $ wire estimate
cwrns rns vss 1f $ wire estimate

* CODE INVERTERS
xmni0 i0b i0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmpi0 i0b i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
cwi0b i0b vss 1f $ wire estimate
xmni1 i1b i1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmpi1 i1b i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
cwi1b i1b vss 1f $ wire estimate
xmni2 i2b i2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
xmpi2 i2b i2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum
cwi2b i2b vss 1f $ wire estimate

* SOURCE AND SINK SEGMENTS, 1 + 1 + 2 + 4 UNITS
* Each unit must match the replica unit to a fraction of a percent. A microampere of UP and DN difference moves the
* static phase error by about 5 ps, a third over the pulse and the rest through the vx offset that it causes.
xmps0 ps0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=174 l=0.75 nf=6 ad=33.64 as=33.64 pd=234.3 ps=234.3 $ 1 unit source, 75 uA at gm/ID 14 (pfet L 0.5 and 1 rows), 130 um2 so UP matches the replica within 0.7 % sigma
xmpc0 pd vbpc ps0 vdd sky130_fd_pr__pfet_01v8 w=78 l=0.25 nf=2 ad=22.62 as=22.62 pd=157.16 ps=157.16 $ 1 unit cascode, as mprc
xmnc0 nd ib ns0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit cascode, as mnrc
xmns0 ns0 ngate vss vss sky130_fd_pr__nfet_01v8 w=45.6 l=1.5 nf=12 ad=7.714 as=7.714 pd=57.26 ps=57.26 $ 1 unit sink, 75 uA at gm/ID 13 (nfet L 1 and 2 rows), 68 um2 so DN matches the replica within 0.5 % sigma
cwps0 ps0 vss 2f $ wire estimate
cwns0 ns0 vss 2f $ wire estimate
xmngs1 gn1 i0 ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the sink gate, no dc current
xmngo1 gn1 i0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused segment off
xmpgs1 gp1 i0b pgate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the source gate, no dc current
xmpgo1 gp1 i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused segment off
cwgn1 gn1 vss 2f $ wire estimate
cwgp1 gp1 vss 2f $ wire estimate
xmps1 ps1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=174 l=0.75 nf=6 ad=33.64 as=33.64 pd=234.3 ps=234.3 $ 1 unit source, as mps0
xmpc1 pd vbpc ps1 vdd sky130_fd_pr__pfet_01v8 w=78 l=0.25 nf=2 ad=22.62 as=22.62 pd=157.16 ps=157.16 $ 1 unit cascode, as mprc
xmnc1 nd ib ns1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit cascode, as mnrc
xmns1 ns1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=45.6 l=1.5 nf=12 ad=7.714 as=7.714 pd=57.26 ps=57.26 $ 1 unit sink, as mns0
cwps1 ps1 vss 2f $ wire estimate
cwns1 ns1 vss 2f $ wire estimate
xmngs2 gn2 i1 ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the sink gate, no dc current
xmngo2 gn2 i1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused segment off
xmpgs2 gp2 i1b pgate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the source gate, no dc current
xmpgo2 gp2 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused segment off
cwgn2 gn2 vss 2f $ wire estimate
cwgp2 gp2 vss 2f $ wire estimate
xmps2 ps2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=348 l=0.75 nf=12 ad=58.87 as=58.87 pd=410.1 ps=410.1 $ 2 unit source, as mps0
xmpc2 pd vbpc ps2 vdd sky130_fd_pr__pfet_01v8 w=156 l=0.25 nf=4 ad=33.93 as=33.93 pd=235.74 ps=235.74 $ 2 unit cascode, as mprc
xmnc2 nd ib ns2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 2 unit cascode, as mnrc
xmns2 ns2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=91.2 l=1.5 nf=24 ad=14.33 as=14.33 pd=106.3 ps=106.3 $ 2 unit sink, as mns0
cwps2 ps2 vss 2f $ wire estimate
cwns2 ns2 vss 2f $ wire estimate
xmngs3 gn3 i2 ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the sink gate, no dc current
xmngo3 gn3 i2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused segment off
xmpgs3 gp3 i2b pgate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the source gate, no dc current
xmpgo3 gp3 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused segment off
cwgn3 gn3 vss 2f $ wire estimate
cwgp3 gp3 vss 2f $ wire estimate
xmps3 ps3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=696 l=0.75 nf=24 ad=109.3 as=109.3 pd=761.5 ps=761.5 $ 4 unit source, as mps0
xmpc3 pd vbpc ps3 vdd sky130_fd_pr__pfet_01v8 w=312 l=0.25 nf=8 ad=56.55 as=56.55 pd=392.9 ps=392.9 $ 4 unit cascode, as mprc
xmnc3 nd ib ns3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 4 unit cascode, as mnrc
xmns3 ns3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=182.4 l=1.5 nf=48 ad=27.55 as=27.55 pd=204.5 ps=204.5 $ 4 unit sink, as mns0
cwps3 ps3 vss 2f $ wire estimate
cwns3 ns3 vss 2f $ wire estimate
cwpd pd vss 5f $ wire estimate
cwnd nd vss 5f $ wire estimate

* STEERING SWITCHES
* One half of each switch has its source on the pump's own node (pmos for UP, nmos for DN), so where it saturates it
* works as a cascode and its current does not follow vctrl. The other half has its source on vctrl. At full width, with
* slow transistors when cold, it conducted alone near saturation at the window's ends, so pd or nd followed each step
* of vctrl several times over and took that charge out of the lead's. At 0.35 of that width it still holds the charge
* gain in the window's middle under 0.95 of the DC current when hot, where the loop is sized for 0.70.
xmpso vctrl upb pd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ UP to vctrl, sets pd by its own gate drive where vctrl is low, 36 um so its drop at the window's top leaves the cascodes their vds
xmnso vctrl up pd vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ UP to vctrl at the low end, 0.35 of its former 12 um, as 0.6 moved the low end's error away from zero with low resistors and 0.3 cost slow and cold its charge gain there
xmpsd vx up pd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches mpso
xmnsd vx upb pd vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ matches mnso
xmnto vctrl dn nd vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ DN from vctrl, sets nd by its own gate drive where vctrl is high
xmpto vctrl dnb nd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ DN from vctrl at the high end, 0.4 of its former 24 um so its vctrl-led current stays a small share
xmntd vx dnb nd vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches mnto
xmptd vx dn nd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matches mpto
.ends cp
