* Second channel slices
* Written by analog/slices.tcl, which checks the coefficient table. Edit that script and
* run it again instead of this file.

* Tails and switch pairs
* Each tail is folded in length. Its three series segments of c(k) parallel 0.5/20 fingers
* have their inner diffusion joined across the slice, so the segments share their inner
* nodes. m scales the current and mult the mismatch draw, as in the core's mirror unit.
.subckt slice_tails tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tap40 tap41 tap42 tap43 tap44 tapb1 tapb2 tapb3 tapb4 tapb5
+ tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15
+ tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25
+ tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 tapb32 tapb33 tapb34 tapb35
+ tapb36 tapb37 tapb38 tapb39 tapb40 tapb41 tapb42 tapb43 tapb44 iref
+ outp outn vss

* tap 1, 3 units
xtail1a drain1 iref tail1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 mult=3
xtail1b tail1_1 iref tail1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 mult=3
xtail1c tail1_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 mult=3
xon1 outn tap1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xoff1 outp tapb1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1

* tap 2, 6 units
xtail2a drain2 iref tail2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xtail2b tail2_1 iref tail2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xtail2c tail2_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xon2 outn tap2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xoff2 outp tapb2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2

* tap 3, 10 units
xtail3a drain3 iref tail3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
xtail3b tail3_1 iref tail3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
xtail3c tail3_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
xon3 outn tap3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xoff3 outp tapb3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2

* tap 4, 15 units
xtail4a drain4 iref tail4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xtail4b tail4_1 iref tail4_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xtail4c tail4_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xon4 outn tap4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
xoff4 outp tapb4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3

* tap 5, 21 units
xtail5a drain5 iref tail5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=21 mult=21
xtail5b tail5_1 iref tail5_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=21 mult=21
xtail5c tail5_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=21 mult=21
xon5 outn tap5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.595 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
xoff5 outp tapb5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.595 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5

* tap 6, 28 units
xtail6a drain6 iref tail6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=28 mult=28
xtail6b tail6_1 iref tail6_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=28 mult=28
xtail6c tail6_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=28 mult=28
xon6 outn tap6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6
xoff6 outp tapb6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6

* tap 7, 36 units
xtail7a drain7 iref tail7_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 mult=36
xtail7b tail7_1 iref tail7_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 mult=36
xtail7c tail7_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 mult=36
xon7 outn tap7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.555 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xoff7 outp tapb7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.555 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

* tap 8, 44 units
xtail8a drain8 iref tail8_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=44 mult=44
xtail8b tail8_1 iref tail8_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=44 mult=44
xtail8c tail8_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=44 mult=44
xon8 outn tap8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9
xoff8 outp tapb8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9

* tap 9, 52 units
xtail9a drain9 iref tail9_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=52 mult=52
xtail9b tail9_1 iref tail9_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=52 mult=52
xtail9c tail9_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=52 mult=52
xon9 outn tap9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.530 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=11 mult=11
xoff9 outp tapb9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.530 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=11 mult=11

* tap 10, 60 units
xtail10a drain10 iref tail10_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=60 mult=60
xtail10b tail10_1 iref tail10_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=60 mult=60
xtail10c tail10_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=60 mult=60
xon10 outn tap10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 mult=12
xoff10 outp tapb10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 mult=12

* tap 11, 67 units
xtail11a drain11 iref tail11_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=67 mult=67
xtail11b tail11_1 iref tail11_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=67 mult=67
xtail11c tail11_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=67 mult=67
xon11 outn tap11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 mult=14
xoff11 outp tapb11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 mult=14

* tap 12, 73 units
xtail12a drain12 iref tail12_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=73 mult=73
xtail12b tail12_1 iref tail12_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=73 mult=73
xtail12c tail12_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=73 mult=73
xon12 outn tap12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15
xoff12 outp tapb12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15

* tap 13, 78 units
xtail13a drain13 iref tail13_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=78 mult=78
xtail13b tail13_1 iref tail13_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=78 mult=78
xtail13c tail13_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=78 mult=78
xon13 outn tap13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xoff13 outp tapb13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* tap 14, 82 units
xtail14a drain14 iref tail14_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=82 mult=82
xtail14b tail14_1 iref tail14_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=82 mult=82
xtail14c tail14_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=82 mult=82
xon14 outn tap14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17
xoff14 outp tapb14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17

* tap 15, 85 units
xtail15a drain15 iref tail15_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=85 mult=85
xtail15b tail15_1 iref tail15_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=85 mult=85
xtail15c tail15_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=85 mult=85
xon15 outn tap15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17
xoff15 outp tapb15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17

* tap 16, 87 units
xtail16a drain16 iref tail16_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=87 mult=87
xtail16b tail16_1 iref tail16_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=87 mult=87
xtail16c tail16_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=87 mult=87
xon16 outn tap16 drain16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff16 outp tapb16 drain16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 17, 88 units
xtail17a drain17 iref tail17_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail17b tail17_1 iref tail17_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail17c tail17_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon17 outn tap17 drain17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff17 outp tapb17 drain17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 18, 88 units
xtail18a drain18 iref tail18_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail18b tail18_1 iref tail18_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail18c tail18_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon18 outn tap18 drain18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff18 outp tapb18 drain18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 19, 88 units
xtail19a drain19 iref tail19_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail19b tail19_1 iref tail19_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail19c tail19_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon19 outn tap19 drain19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff19 outp tapb19 drain19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 20, 88 units
xtail20a drain20 iref tail20_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail20b tail20_1 iref tail20_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail20c tail20_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon20 outn tap20 drain20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff20 outp tapb20 drain20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 21, 88 units
xtail21a drain21 iref tail21_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail21b tail21_1 iref tail21_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail21c tail21_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon21 outn tap21 drain21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff21 outp tapb21 drain21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 22, 88 units
xtail22a drain22 iref tail22_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail22b tail22_1 iref tail22_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail22c tail22_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon22 outn tap22 drain22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff22 outp tapb22 drain22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 23, 88 units
xtail23a drain23 iref tail23_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail23b tail23_1 iref tail23_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail23c tail23_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon23 outn tap23 drain23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff23 outp tapb23 drain23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 24, 88 units
xtail24a drain24 iref tail24_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail24b tail24_1 iref tail24_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail24c tail24_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon24 outn tap24 drain24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff24 outp tapb24 drain24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 25, 88 units
xtail25a drain25 iref tail25_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail25b tail25_1 iref tail25_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail25c tail25_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon25 outn tap25 drain25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff25 outp tapb25 drain25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 26, 88 units
xtail26a drain26 iref tail26_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail26b tail26_1 iref tail26_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail26c tail26_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon26 outn tap26 drain26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff26 outp tapb26 drain26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 27, 88 units
xtail27a drain27 iref tail27_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail27b tail27_1 iref tail27_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail27c tail27_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon27 outn tap27 drain27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff27 outp tapb27 drain27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 28, 88 units
xtail28a drain28 iref tail28_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail28b tail28_1 iref tail28_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xtail28c tail28_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88
xon28 outn tap28 drain28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff28 outp tapb28 drain28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 29, 87 units
xtail29a drain29 iref tail29_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=87 mult=87
xtail29b tail29_1 iref tail29_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=87 mult=87
xtail29c tail29_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=87 mult=87
xon29 outn tap29 drain29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18
xoff29 outp tapb29 drain29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=18 mult=18

* tap 30, 85 units
xtail30a drain30 iref tail30_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=85 mult=85
xtail30b tail30_1 iref tail30_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=85 mult=85
xtail30c tail30_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=85 mult=85
xon30 outn tap30 drain30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17
xoff30 outp tapb30 drain30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17

* tap 31, 82 units
xtail31a drain31 iref tail31_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=82 mult=82
xtail31b tail31_1 iref tail31_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=82 mult=82
xtail31c tail31_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=82 mult=82
xon31 outn tap31 drain31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17
xoff31 outp tapb31 drain31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17 mult=17

* tap 32, 78 units
xtail32a drain32 iref tail32_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=78 mult=78
xtail32b tail32_1 iref tail32_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=78 mult=78
xtail32c tail32_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=78 mult=78
xon32 outn tap32 drain32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xoff32 outp tapb32 drain32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* tap 33, 73 units
xtail33a drain33 iref tail33_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=73 mult=73
xtail33b tail33_1 iref tail33_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=73 mult=73
xtail33c tail33_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=73 mult=73
xon33 outn tap33 drain33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15
xoff33 outp tapb33 drain33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.515 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15

* tap 34, 67 units
xtail34a drain34 iref tail34_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=67 mult=67
xtail34b tail34_1 iref tail34_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=67 mult=67
xtail34c tail34_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=67 mult=67
xon34 outn tap34 drain34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 mult=14
xoff34 outp tapb34 drain34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.520 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14 mult=14

* tap 35, 60 units
xtail35a drain35 iref tail35_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=60 mult=60
xtail35b tail35_1 iref tail35_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=60 mult=60
xtail35c tail35_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=60 mult=60
xon35 outn tap35 drain35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 mult=12
xoff35 outp tapb35 drain35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 mult=12

* tap 36, 52 units
xtail36a drain36 iref tail36_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=52 mult=52
xtail36b tail36_1 iref tail36_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=52 mult=52
xtail36c tail36_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=52 mult=52
xon36 outn tap36 drain36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.530 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=11 mult=11
xoff36 outp tapb36 drain36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.530 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=11 mult=11

* tap 37, 44 units
xtail37a drain37 iref tail37_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=44 mult=44
xtail37b tail37_1 iref tail37_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=44 mult=44
xtail37c tail37_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=44 mult=44
xon37 outn tap37 drain37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9
xoff37 outp tapb37 drain37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.510 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9

* tap 38, 36 units
xtail38a drain38 iref tail38_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 mult=36
xtail38b tail38_1 iref tail38_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 mult=36
xtail38c tail38_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=36 mult=36
xon38 outn tap38 drain38 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.555 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xoff38 outp tapb38 drain38 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.555 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

* tap 39, 28 units
xtail39a drain39 iref tail39_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=28 mult=28
xtail39b tail39_1 iref tail39_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=28 mult=28
xtail39c tail39_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=28 mult=28
xon39 outn tap39 drain39 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6
xoff39 outp tapb39 drain39 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6

* tap 40, 21 units
xtail40a drain40 iref tail40_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=21 mult=21
xtail40b tail40_1 iref tail40_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=21 mult=21
xtail40c tail40_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=21 mult=21
xon40 outn tap40 drain40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.595 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5
xoff40 outp tapb40 drain40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.595 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 mult=5

* tap 41, 15 units
xtail41a drain41 iref tail41_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xtail41b tail41_1 iref tail41_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xtail41c tail41_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xon41 outn tap41 drain41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
xoff41 outp tapb41 drain41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3

* tap 42, 10 units
xtail42a drain42 iref tail42_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
xtail42b tail42_1 iref tail42_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
xtail42c tail42_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10
xon42 outn tap42 drain42 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xoff42 outp tapb42 drain42 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.500 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2

* tap 43, 6 units
xtail43a drain43 iref tail43_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xtail43b tail43_1 iref tail43_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xtail43c tail43_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xon43 outn tap43 drain43 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xoff43 outp tapb43 drain43 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2

* tap 44, 3 units
xtail44a drain44 iref tail44_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 mult=3
xtail44b tail44_1 iref tail44_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 mult=3
xtail44c tail44_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 mult=3
xon44 outn tap44 drain44 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
xoff44 outp tapb44 drain44 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.835 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
.ends slice_tails

* Slices
.subckt slices din ph1 ph1b ph2 ph2b muted mutedb iref outp outn vdd vss

* Stages
* While muted, the master nodes hold the state of a 50% frame, as the first channel's do.
* The high stages carry 1275 of the 2550 units, so the muted output is zero.
x1 din q1 tap1 tapb1 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x2 q1 q2 tap2 tapb2 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x3 q2 q3 tap3 tapb3 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x4 q3 q4 tap4 tapb4 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x5 q4 q5 tap5 tapb5 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x6 q5 q6 tap6 tapb6 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x7 q6 q7 tap7 tapb7 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x8 q7 q8 tap8 tapb8 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x9 q8 q9 tap9 tapb9 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x10 q9 q10 tap10 tapb10 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x11 q10 q11 tap11 tapb11 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x12 q11 q12 tap12 tapb12 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x13 q12 q13 tap13 tapb13 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x14 q13 q14 tap14 tapb14 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x15 q14 q15 tap15 tapb15 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x16 q15 q16 tap16 tapb16 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x17 q16 q17 tap17 tapb17 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x18 q17 q18 tap18 tapb18 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x19 q18 q19 tap19 tapb19 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x20 q19 q20 tap20 tapb20 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x21 q20 q21 tap21 tapb21 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x22 q21 q22 tap22 tapb22 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x23 q22 q23 tap23 tapb23 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x24 q23 q24 tap24 tapb24 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x25 q24 q25 tap25 tapb25 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x26 q25 q26 tap26 tapb26 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x27 q26 q27 tap27 tapb27 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x28 q27 q28 tap28 tapb28 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x29 q28 q29 tap29 tapb29 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x30 q29 q30 tap30 tapb30 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x31 q30 q31 tap31 tapb31 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x32 q31 q32 tap32 tapb32 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x33 q32 q33 tap33 tapb33 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x34 q33 q34 tap34 tapb34 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x35 q34 q35 tap35 tapb35 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x36 q35 q36 tap36 tapb36 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x37 q36 q37 tap37 tapb37 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x38 q37 q38 tap38 tapb38 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x39 q38 q39 tap39 tapb39 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x40 q39 q40 tap40 tapb40 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x41 q40 q41 tap41 tapb41 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x42 q41 q42 tap42 tapb42 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x43 q42 q43 tap43 tapb43 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x44 q43 q44 tap44 tapb44 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage

* Tails and switch pairs
xtails tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40
+ tap41 tap42 tap43 tap44 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6
+ tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16
+ tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26
+ tapb27 tapb28 tapb29 tapb30 tapb31 tapb32 tapb33 tapb34 tapb35 tapb36
+ tapb37 tapb38 tapb39 tapb40 tapb41 tapb42 tapb43 tapb44 iref outp
+ outn vss slice_tails

* Dummy load
* Stage 44 and the phase 1 lines see the input of one more stage, as every other stage does.
xdn q44 ph1 nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master gate
xdp q44 ph1b nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master gate
xdin ndo nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master inverter
xdip ndo nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; copy of the master inverter
xdrn nd muted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the mute pull, to vss
xdrp nd mutedb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the mute pull, to vss

* Estimated wiring
* Each phase line passes 45 stages, taken as the drawn delay line's 74 fF over its 21 stages
* scaled to 45. Each stage sits beside its own slice, so a tap line is taken as 15 fF.
cwire_ph1 ph1 vss 160f
cwire_ph1b ph1b vss 160f
cwire_ph2 ph2 vss 160f
cwire_ph2b ph2b vss 160f
cwire_tap1 tap1 vss 15f
cwire_tap2 tap2 vss 15f
cwire_tap3 tap3 vss 15f
cwire_tap4 tap4 vss 15f
cwire_tap5 tap5 vss 15f
cwire_tap6 tap6 vss 15f
cwire_tap7 tap7 vss 15f
cwire_tap8 tap8 vss 15f
cwire_tap9 tap9 vss 15f
cwire_tap10 tap10 vss 15f
cwire_tap11 tap11 vss 15f
cwire_tap12 tap12 vss 15f
cwire_tap13 tap13 vss 15f
cwire_tap14 tap14 vss 15f
cwire_tap15 tap15 vss 15f
cwire_tap16 tap16 vss 15f
cwire_tap17 tap17 vss 15f
cwire_tap18 tap18 vss 15f
cwire_tap19 tap19 vss 15f
cwire_tap20 tap20 vss 15f
cwire_tap21 tap21 vss 15f
cwire_tap22 tap22 vss 15f
cwire_tap23 tap23 vss 15f
cwire_tap24 tap24 vss 15f
cwire_tap25 tap25 vss 15f
cwire_tap26 tap26 vss 15f
cwire_tap27 tap27 vss 15f
cwire_tap28 tap28 vss 15f
cwire_tap29 tap29 vss 15f
cwire_tap30 tap30 vss 15f
cwire_tap31 tap31 vss 15f
cwire_tap32 tap32 vss 15f
cwire_tap33 tap33 vss 15f
cwire_tap34 tap34 vss 15f
cwire_tap35 tap35 vss 15f
cwire_tap36 tap36 vss 15f
cwire_tap37 tap37 vss 15f
cwire_tap38 tap38 vss 15f
cwire_tap39 tap39 vss 15f
cwire_tap40 tap40 vss 15f
cwire_tap41 tap41 vss 15f
cwire_tap42 tap42 vss 15f
cwire_tap43 tap43 vss 15f
cwire_tap44 tap44 vss 15f
cwire_tapb1 tapb1 vss 15f
cwire_tapb2 tapb2 vss 15f
cwire_tapb3 tapb3 vss 15f
cwire_tapb4 tapb4 vss 15f
cwire_tapb5 tapb5 vss 15f
cwire_tapb6 tapb6 vss 15f
cwire_tapb7 tapb7 vss 15f
cwire_tapb8 tapb8 vss 15f
cwire_tapb9 tapb9 vss 15f
cwire_tapb10 tapb10 vss 15f
cwire_tapb11 tapb11 vss 15f
cwire_tapb12 tapb12 vss 15f
cwire_tapb13 tapb13 vss 15f
cwire_tapb14 tapb14 vss 15f
cwire_tapb15 tapb15 vss 15f
cwire_tapb16 tapb16 vss 15f
cwire_tapb17 tapb17 vss 15f
cwire_tapb18 tapb18 vss 15f
cwire_tapb19 tapb19 vss 15f
cwire_tapb20 tapb20 vss 15f
cwire_tapb21 tapb21 vss 15f
cwire_tapb22 tapb22 vss 15f
cwire_tapb23 tapb23 vss 15f
cwire_tapb24 tapb24 vss 15f
cwire_tapb25 tapb25 vss 15f
cwire_tapb26 tapb26 vss 15f
cwire_tapb27 tapb27 vss 15f
cwire_tapb28 tapb28 vss 15f
cwire_tapb29 tapb29 vss 15f
cwire_tapb30 tapb30 vss 15f
cwire_tapb31 tapb31 vss 15f
cwire_tapb32 tapb32 vss 15f
cwire_tapb33 tapb33 vss 15f
cwire_tapb34 tapb34 vss 15f
cwire_tapb35 tapb35 vss 15f
cwire_tapb36 tapb36 vss 15f
cwire_tapb37 tapb37 vss 15f
cwire_tapb38 tapb38 vss 15f
cwire_tapb39 tapb39 vss 15f
cwire_tapb40 tapb40 vss 15f
cwire_tapb41 tapb41 vss 15f
cwire_tapb42 tapb42 vss 15f
cwire_tapb43 tapb43 vss 15f
cwire_tapb44 tapb44 vss 15f
.ends slices
