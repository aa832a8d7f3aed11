.subckt spine near far vss
* Receiver wiring, not drawn here: 1 mm of met3, 50 ohm and 250 fF in three sections of plain R and C.
ra near m1 16.67 $ a third of 50 ohm
ca m1 vss 83.3f $ a third of 250 fF
rb m1 m2 16.67 $ a third of 50 ohm
cb m2 vss 83.3f $ a third of 250 fF
rc m2 far 16.67 $ a third of 50 ohm
cc far vss 83.3f $ a third of 250 fF
.ends spine
