* two_taps, extracted by Magic
.subckt two_taps tap1 tap2 tapb1 tapb2 trim0 iref outp outn vdd vss
X54 drain1 iref a_12_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
Cw7 drain1 a_3_20# 7.3e-18
X18 drain1 iref a_15_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X32 a_6_40_3# iref a_6_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
Cw1 drain1 vss 4.5e-15
X16 outp tapb2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.04 as=0.126 ps=1.02 w=0.42 l=0.5
Cw10 gate0 vss 3e-16
Cw6 outn tap1 8.1e-17
X46 iref bar0 gate0 iref sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.15
X11 outn tap1 drain1 vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
Cw5 outp vss 2.4e-16
X26 a_16_5_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X42 a_1_5_40_3# iref a_1_5_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X36 a_16_5_40_3# iref a_16_5_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X27 vss iref a_0_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X35 gate0 bar0 iref iref sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.15
X7 a_10_5_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X45 a_15_40_3# iref a_15_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X22 bar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X56 a_9_40_3# iref a_9_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X17 drain2 iref a_10_5_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X13 drain2 tap2 outn vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X8 a_3_40_3# iref a_3_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X30 a_9_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X31 drain2 tapb2 outp vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X55 a_4_5_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.15 ps=1.1 w=0.5 l=20
X21 outn tap2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X43 a_0_40_3# iref a_0_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X37 outn tap2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.04 as=0.126 ps=1.02 w=0.42 l=0.5
Cw13 iref net_20_m1 2.1e-17
Cw12 net_20_m1 vss 5.3e-17
X14 drain2 iref a_9_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.1 as=0.075 ps=0.8 w=0.5 l=20
X52 a_1_5_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.15 ps=1.1 w=0.5 l=20
X50 drain2 iref a_16_5_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X20 drain2 tapb2 outp vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X29 a_15_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X1 drain2 tap2 outn vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X15 a_13_5_40_3# iref a_13_5_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X12 drain2 iref a_4_5_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X53 outp tapb1 drain1 vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X3 drain1 tapb1 outp vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X4 outp tapb2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X33 drain1 iref a_3_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X0 iref iref a_13_5_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X48 a_10_5_40_3# iref a_10_5_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X10 iref gate0 a_7_5_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.1 as=0.075 ps=0.8 w=0.5 l=20
X49 a_3_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.15 ps=1.1 w=0.5 l=20
X39 outp tapb2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X47 drain1 tap1 outn vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X41 a_13_5_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
Cw4 outn vss 2.6e-16
X25 outn tap1 drain1 vss sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.04 as=0.126 ps=1.02 w=0.42 l=0.5
X38 a_7_5_20# gate0 vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X2 a_4_5_40_3# iref a_4_5_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X40 a_12_40_3# iref a_12_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
X44 drain2 iref a_6_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X51 iref iref a_1_5_40_3# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.075 ps=0.8 w=0.5 l=20
X34 outn tap2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.02 as=0.126 ps=1.02 w=0.42 l=0.5
X5 a_0_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X9 bar0 trim0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1218 ps=1.42 w=0.42 l=0.15
X19 a_12_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.3 ps=2.2 w=0.5 l=20
X28 a_6_20# iref vss vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.15 ps=1.1 w=0.5 l=20
X6 gate0 bar0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw9 iref a_1_5_20# 4.3e-18
Cw3 iref vss 2.05e-14
Cw11 bar0 vdd 1e-17
X23 outp tapb1 drain1 vss sky130_fd_pr__nfet_01v8 ad=0.252 pd=2.04 as=0.126 ps=1.02 w=0.42 l=0.5
X24 a_7_5_40_3# gate0 a_7_5_20# vss sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=20
Cw8 drain2 a_4_5_40_3# 2.5e-18
Rfloat0 net_20_m1 0 1e15
Cw2 drain2 vss 5.1e-15
Cw0 drain1 iref 1.2e-16
.ends two_taps
