* inner_caps, extracted by Magic
.subckt inner_caps drain1 drain2 iref vss
X0 a_0_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X1 drain1 iref a_0_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X2 a_0_40_3# iref a_0_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X3 a_1_5_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X4 drain2 iref a_1_5_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X5 a_1_5_40_3# iref a_1_5_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
Cw0 drain1 vss 4e-15
Cw1 drain1 a_0_20# 2e-18
Cw2 drain2 a_0_40_3# 3e-18
Cw3 a_0_20# vss 5e-18
Cw4 a_0_40_3# a_1_5_20# 7e-18
Cw5 iref a_1_5_40_3# 1.1e-17
Cw6 drain1 drain2 0
.ends inner_caps
