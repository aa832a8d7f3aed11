.subckt coil ta tb vss
* The kit has no inductor, so the coil is plain L, R and C outside the drawn circuit.
.param lcoil={2.0n*coil_l_scale}
l1 ta mid {lcoil} $ 2.0 nH differential, centre of the planned band at 1.24 pF
r1 mid tb {2*3.14159265*3.2g*lcoil/10} $ series loss for Q of 10 at 3.2 GHz
c1 ta vss 40f $ winding to substrate, each end
c2 tb vss 40f $ winding to substrate, each end
.ends coil
