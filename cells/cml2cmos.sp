.subckt cml2cmos vdd vss inp inn out ib

* BIAS
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA reference diode, one finger of the tail's 5 um so the ratio is the finger count (DR-18)
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=15.95 pd=5.8 ps=16.38 $ 400 uA tail, 20 fingers of the diode's 5 um
xdecouple ib vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds the tail gate against tail-node steps

* DIFFERENTIAL STAGE
* The output swings 1 V, so the on device enters triode at the bottom of the swing. The
* stage only has to switch, and the large swing keeps the delay of the self-biased inverter
* insensitive to its own VT mismatch.
xinp xn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ input pair, gm/ID near 7.5 at balance (33 uA/um), steers fully on the 0.6 V divider swing, L 0.25 for matching
xinn xp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ input pair, gm/ID near 7.5 at balance (33 uA/um), steers fully on the 0.6 V divider swing, L 0.25 for matching
xrp vdd xp vss sky130_fd_pr__res_high_po w=1.41 l=9.75 $ 2.5 kohm, 1 V swing at 400 uA
xrn vdd xn vss sky130_fd_pr__res_high_po w=1.41 l=9.75 $ 2.5 kohm, matches xrp

* SELF-BIASED INVERTER
xcouple y xp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against about 50 fF at y, passes 80 % of the swing
xrfeed y a1 vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 8 kohm holds y at the trip point, loop settles in about 1 ns
xn1 a1 y vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ self-biased inverter, area for 3.1 mV sigma VT because its drive sets the edge
xp1 a1 y vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.91 pd=1.16 ps=10.7 $ self-biased inverter, 2.25 times the nfet for a trip point near vdd/2, 3.6 mV sigma VT

* TAPER AND SPINE DRIVER
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16 $ taper, light load on the self-biased inverter keeps its edge fast
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 nf=2 ad=1.96 as=3.91 pd=0.58 ps=14.7 $ taper, 2.25 times the nfet
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2 $ taper, fan-out 1.7
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.78 pd=1.16 ps=12.7 $ taper, 2.2 times the nfet
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 $ spine driver, about 150 ohm into 250 fF, fan-out 1.5
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9 $ spine driver, twice the nfet centres the duty cycle at the spine end

.ends cml2cmos
