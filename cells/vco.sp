.subckt vco vdd vss ta tb vctrl b5 b4 b3 b2 b1 b0 ib settle

* BIAS
xmdiode ib ib dsource vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA at 5 uA/um, gm/ID near 12.5 at L 0.5 (tables), long L for the mirror ratio
xrdiode dsource vss vss sky130_fd_pr__res_high_po w=0.35 l=6.45 $ 7.4 kohm, 128 times xrtail so that the mirror keeps its ratio
cwdsource dsource vss 2f $ wire estimate
xrfilter ib gate vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2.0 Mohm, with the gate's 5.4 pF a pole of 12 to 21 kHz over corners, so noise on ib at the 3 MHz loop bandwidth reaches the gate over 40 dB weaker
xcfilter gate vss sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4 $ 3.6 pF, twice the tail's own gate, kept to what ib_vco's 20 uA charges through the bypass inside the 1 us warm-up
xmsettle ib settle gate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nmos half of the bypass that hold closes; with the pmos half the gate is within 0.8 mV of its final value 1 us after en rises at ss and -20 C, the slowest start
xmsettlep ib settleb gate vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pmos half, twice the nmos for its weaker drive at the gate's 0.92 to 0.97 V; its opposite charge cuts the step that opening leaves on the gate from 0.95 to 0.28 mV at tt
xmsettlebn settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter for the pmos half, static input
xmsettlebp settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xmtail tail gate tsource vss sky130_fd_pr__nfet_01v8 w=512 l=0.5 nf=128 ad=74.24 as=75.4 pd=549.12 ps=557.7 $ 128 fingers of the diode, 2.8 mA in oscillation for a swing that flattens the varactors' gain across the window, Vdsat 0.13 V under the 0.23 V or more left above xrtail
xrtail tsource vss vss sky130_fd_pr__res_high_po w=6.44 l=1 m=2 mult=2 $ 58 ohm, gm R near 1.9 at gm/ID 12 (tables), so noise on the gate reaches the tail current 2.9 times weaker
cwtsource tsource vss 10f $ wire estimate
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, shorts the tail node at the second harmonic
cwtail tail vss 15f $ wire estimate
cwgate gate vss 5f $ wire estimate
cwsettleb settleb vss 1f $ wire estimate

* CORE
xmn1 ta tb tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ 7.8 uA/um, gm/ID near 15 (tables), gm with mp three times the tank loss
xmn2 tb ta tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ 7.8 uA/um, gm/ID near 15 (tables), gm with mp three times the tank loss
xmp1 ta tb vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08 $ 5 uA/um, gm/ID near 10.5 (tables), wide to hold the tank common mode near 0.97 V
xmp2 tb ta vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08 $ 5 uA/um, gm/ID near 10.5 (tables), wide to hold the tank common mode near 0.97 V
cwta ta vss 15f $ wire estimate
cwtb tb vss 15f $ wire estimate

* FIXED CAPACITANCE
xcfixed ta tb sky130_fd_pr__cap_mim_m3_1 w=14.49 l=14.49 $ 0.43 pF differential, places code 0 at 3.52 GHz at tt with the 2.8 mA swing

* TUNING ISOLATION
* The varactors' nonlinear charge puts a 6.4 GHz current on their wells. It is shunted here by a
* local RC so that it does not reach the filter's C2 and the pump output on vctrl.
xrtune vctrl tune vss sky130_fd_pr__res_high_po w=0.35 l=2 $ 3 kohm, with xctune and the wells a pole of 110 to 260 MHz across the window and corners, at most 1.3 degree at the 2.4 MHz crossover
xctune tune vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, shunts the 6.4 GHz well current, kept small because it adds to C2 at loop frequencies
cwtune tune vss 5f $ wire estimate

* VARACTORS
xmva vss ta vss tune sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=45 ad=6.67 as=6.67 pd=59.34 ps=59.34 $ 45/0.5 for about 55 MHz/V, source and drain on vss so the channel never inverts
xmvb vss tb vss tune sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=45 ad=6.67 as=6.67 pd=59.34 ps=59.34 $ 45/0.5 for about 55 MHz/V, source and drain on vss so the channel never inverts

* CAPACITOR BANK
xrplatetop vdd plate vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 81 kohm, with xrplatebottom holds the open plates near 0.6 vdd
xrplatebottom plate vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 101 kohm, 10 uA through the divider
xcplate plate vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF, gives bit 5 the charge to open with the plate about 0.2 V down, which moves the band under 1 MHz
cwplate plate vss 10f $ wire estimate
xcap5a ta bot5a sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=32 mult=32 $ units of 19 fF, one band step near 10 MHz at tt
xcap5b tb bot5b sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=32 mult=32 $ units of 19 fF, one band step near 10 MHz at tt
xmsw5 bot5a b5 bot5b vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ 5 um a unit, 160 ohm on for a unit Q near 35, off ratio near 0.25
xr5a bot5a off5 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=32 mult=32 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xr5b bot5b off5 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=32 mult=32 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xminvn5 off5 b5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=4 ad=1.949 as=2.923 pd=14.6 ps=21.9 $ 0.42 um a unit, closes the bit's bias to vss
xminvp5 off5 b5 plate plate sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 nf=8 ad=7.795 as=9.744 pd=56.08 ps=70.1 $ 1.68 um a unit, well on plate so no body effect starves it, charges an opened bit within 10 ns
cwbot5a bot5a vss 8f $ wire estimate
cwbot5b bot5b vss 8f $ wire estimate
cwoff5 off5 vss 12f $ wire estimate, 64 bias legs
xcap4a ta bot4a sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=16 mult=16 $ units of 19 fF, one band step near 10 MHz at tt
xcap4b tb bot4b sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=16 mult=16 $ units of 19 fF, one band step near 10 MHz at tt
xmsw4 bot4a b4 bot4b vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 5 um a unit, 160 ohm on for a unit Q near 35, off ratio near 0.25
xr4a bot4a off4 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=16 mult=16 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xr4b bot4b off4 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=16 mult=16 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xminvn4 off4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.949 pd=7.3 ps=14.6 $ 0.42 um a unit, closes the bit's bias to vss
xminvp4 off4 b4 plate plate sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=4 ad=3.898 as=5.846 pd=28.04 ps=42.06 $ 1.68 um a unit, well on plate so no body effect starves it, charges an opened bit within 10 ns
cwbot4a bot4a vss 4f $ wire estimate
cwbot4b bot4b vss 4f $ wire estimate
cwoff4 off4 vss 8f $ wire estimate, 32 bias legs
xcap3a ta bot3a sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=8 mult=8 $ units of 19 fF, one band step near 10 MHz at tt
xcap3b tb bot3b sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=8 mult=8 $ units of 19 fF, one band step near 10 MHz at tt
xmsw3 bot3a b3 bot3b vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 5 um a unit, 160 ohm on for a unit Q near 35, off ratio near 0.25
xr3a bot3a off3 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=8 mult=8 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xr3b bot3b off3 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=8 mult=8 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xminvn3 off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 0.42 um a unit, closes the bit's bias to vss
xminvp3 off3 b3 plate plate sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=2 ad=1.949 as=3.898 pd=14.02 ps=28.04 $ 1.68 um a unit, well on plate so no body effect starves it, charges an opened bit within 10 ns
cwbot3a bot3a vss 2f $ wire estimate
cwbot3b bot3b vss 2f $ wire estimate
cwoff3 off3 vss 5f $ wire estimate, 16 bias legs
xcap2a ta bot2a sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=4 mult=4 $ units of 19 fF, one band step near 10 MHz at tt
xcap2b tb bot2b sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=4 mult=4 $ units of 19 fF, one band step near 10 MHz at tt
xmsw2 bot2a b2 bot2b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 5 um a unit, 160 ohm on for a unit Q near 35, off ratio near 0.25
xr2a bot2a off2 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=4 mult=4 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xr2b bot2b off2 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=4 mult=4 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xminvn2 off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 0.42 um a unit, closes the bit's bias to vss
xminvp2 off2 b2 plate plate sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 1.68 um a unit, well on plate so no body effect starves it, charges an opened bit within 10 ns
cwbot2a bot2a vss 1f $ wire estimate
cwbot2b bot2b vss 1f $ wire estimate
cwoff2 off2 vss 3f $ wire estimate
xcap1a ta bot1a sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=2 mult=2 $ units of 19 fF, one band step near 10 MHz at tt
xcap1b tb bot1b sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=2 mult=2 $ units of 19 fF, one band step near 10 MHz at tt
xmsw1 bot1a b1 bot1b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 5 um a unit, 160 ohm on for a unit Q near 35, off ratio near 0.25
xr1a bot1a off1 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=2 mult=2 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xr1b bot1b off1 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=2 mult=2 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xminvn1 off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.42 um a unit, closes the bit's bias to vss
xminvp1 off1 b1 plate plate sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 1.68 um a unit, well on plate so no body effect starves it, charges an opened bit within 10 ns
cwbot1a bot1a vss 0.5f $ wire estimate
cwbot1b bot1b vss 0.5f $ wire estimate
cwoff1 off1 vss 3f $ wire estimate
xcap0a ta bot0a sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=1 mult=1 $ units of 19 fF, one band step near 10 MHz at tt
xcap0b tb bot0b sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 m=1 mult=1 $ units of 19 fF, one band step near 10 MHz at tt
xmsw0 bot0a b0 bot0b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 um a unit, 160 ohm on for a unit Q near 35, off ratio near 0.25
xr0a bot0a off0 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=1 mult=1 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xr0b bot0b off0 vss sky130_fd_pr__res_high_po w=0.35 l=55 m=1 mult=1 $ one 56 kohm leg a unit, so each bit settles as fast as bit 0 (about 1.4 ns) and loses the same per unit
xminvn0 off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42 um a unit, closes the bit's bias to vss
xminvp0 off0 b0 plate plate sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 1.68 um a unit, well on plate so no body effect starves it, charges an opened bit within 10 ns
cwbot0a bot0a vss 0.5f $ wire estimate
cwbot0b bot0b vss 0.5f $ wire estimate
cwoff0 off0 vss 3f $ wire estimate

.ends vco
