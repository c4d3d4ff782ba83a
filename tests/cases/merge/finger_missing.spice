* finger_missing, extracted by Magic
.subckt finger_missing drain1 iref tap1 outn vss
X0 a_0_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X1 drain1 iref a_0_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X2 outn tap1 drain1 vss sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.04 as=0.126 ps=1.02 w=0.42 l=0.5
Cw0 drain1 iref 2.5228e-16
Cw1 drain1 vss 4.78049e-15
Cw2 iref vss 2.05576e-14
.ends finger_missing
