* Matched current core

.subckt dac_core tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd vss

* Every mirror device is built from one unit, three 0.5/20 fingers in series. A 0.42 um
* finger of this length gets a negative Pclm at ss, which the simulator rejects.

* reference diode
xrefa iref iref ref_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=251 mult=251 $ N0 = 251 units
xrefb ref_1 iref ref_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=251 mult=251
xrefc ref_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=251 mult=251

* trim inputs
xinvert0n bar0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
xinvert0p bar0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer0n true0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer0p true0 bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert1n bar1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert1p bar1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer1n true1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer1p true1 bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert2n bar2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert2p bar2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer2n true2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer2p true2 bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert3n bar3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert3p bar3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer3n true3 bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer3p true3 bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert4n bar4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert4p bar4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer4n true4 bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer4p true4 bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert5n bar5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert5p bar5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer5n true5 bar5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer5p true5 bar5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert6n bar6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert6p bar6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer6n true6 bar6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer6p true6 bar6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim units and their gate switches
* The pass pfets sit in one n-well tied to the gate line, so they carry no body effect at
* vg of about 0.85 V, where the nfet half of each gate switch is nearly off at ss_cold.
xtrim0a iref gate0 trim0_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1 $ 1 unit
xtrim0b trim0_1 gate0 trim0_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xtrim0c trim0_2 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
xpass0p iref bar0 gate0 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 $ 128 um keeps the switch under 1 kOhm at ss_cold
xpass0n iref true0 gate0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lowers the switch at tt and ff_hot
xclamp0 gate0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an unused unit off, no current

xtrim1a iref gate1 trim1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ 2 units
xtrim1b trim1_1 gate1 trim1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xtrim1c trim1_2 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xpass1p iref bar1 gate1 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xpass1n iref true1 gate1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp1 gate1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim2a iref gate2 trim2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ 4 units
xtrim2b trim2_1 gate2 trim2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xtrim2c trim2_2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xpass2p iref bar2 gate2 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xpass2n iref true2 gate2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp2 gate2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim3a iref gate3 trim3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ 8 units
xtrim3b trim3_1 gate3 trim3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xtrim3c trim3_2 gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xpass3p iref bar3 gate3 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xpass3n iref true3 gate3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp3 gate3 bar3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim4a iref gate4 trim4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16 $ 16 units
xtrim4b trim4_1 gate4 trim4_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xtrim4c trim4_2 gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xpass4p iref bar4 gate4 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xpass4n iref true4 gate4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp4 gate4 bar4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim5a iref gate5 trim5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32 $ 32 units
xtrim5b trim5_1 gate5 trim5_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xtrim5c trim5_2 gate5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xpass5p iref bar5 gate5 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xpass5n iref true5 gate5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp5 gate5 bar5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim6a iref gate6 trim6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64 $ 64 units
xtrim6b trim6_1 gate6 trim6_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64
xtrim6c trim6_2 gate6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64
xpass6p iref bar6 gate6 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xpass6n iref true6 gate6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp6 gate6 bar6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails and switch pairs
xtail1a drain1 iref tail1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 $ 15 units, 5 per coefficient unit
xtail1b tail1_1 iref tail1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xtail1c tail1_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xon1 outn tap1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3 $ one 0.42/0.5 device per coefficient unit
xoff1 outp tapb1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
cdrain1 drain1 vss 150f $ 1 mm across the interleaved array

xtail2a drain2 iref tail2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30 $ 30 units, 5 per coefficient unit
xtail2b tail2_1 iref tail2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30
xtail2c tail2_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30
xon2 outn tap2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6 $ one 0.42/0.5 device per coefficient unit
xoff2 outp tapb2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6
cdrain2 drain2 vss 150f $ 1 mm across the interleaved array

xtail3a drain3 iref tail3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50 $ 50 units, 5 per coefficient unit
xtail3b tail3_1 iref tail3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50
xtail3c tail3_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50
xon3 outn tap3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10 $ one 0.42/0.5 device per coefficient unit
xoff3 outp tapb3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10
cdrain3 drain3 vss 150f $ 1 mm across the interleaved array

xtail4a drain4 iref tail4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=75 mult=75 $ 75 units, 5 per coefficient unit
xtail4b tail4_1 iref tail4_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=75 mult=75
xtail4c tail4_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=75 mult=75
xon4 outn tap4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15 $ one 0.42/0.5 device per coefficient unit
xoff4 outp tapb4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15
cdrain4 drain4 vss 150f $ 1 mm across the interleaved array

xtail5a drain5 iref tail5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=105 mult=105 $ 105 units, 5 per coefficient unit
xtail5b tail5_1 iref tail5_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=105 mult=105
xtail5c tail5_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=105 mult=105
xon5 outn tap5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21 $ one 0.42/0.5 device per coefficient unit
xoff5 outp tapb5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21
cdrain5 drain5 vss 150f $ 1 mm across the interleaved array

xtail6a drain6 iref tail6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=140 mult=140 $ 140 units, 5 per coefficient unit
xtail6b tail6_1 iref tail6_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=140 mult=140
xtail6c tail6_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=140 mult=140
xon6 outn tap6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28 $ one 0.42/0.5 device per coefficient unit
xoff6 outp tapb6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28
cdrain6 drain6 vss 150f $ 1 mm across the interleaved array

xtail7a drain7 iref tail7_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=180 mult=180 $ 180 units, 5 per coefficient unit
xtail7b tail7_1 iref tail7_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=180 mult=180
xtail7c tail7_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=180 mult=180
xon7 outn tap7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36 $ one 0.42/0.5 device per coefficient unit
xoff7 outp tapb7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36
cdrain7 drain7 vss 150f $ 1 mm across the interleaved array

xtail8a drain8 iref tail8_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=210 mult=210 $ 210 units, 5 per coefficient unit
xtail8b tail8_1 iref tail8_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=210 mult=210
xtail8c tail8_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=210 mult=210
xon8 outn tap8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42 $ one 0.42/0.5 device per coefficient unit
xoff8 outp tapb8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42
cdrain8 drain8 vss 150f $ 1 mm across the interleaved array

xtail9a drain9 iref tail9_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=230 mult=230 $ 230 units, 5 per coefficient unit
xtail9b tail9_1 iref tail9_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=230 mult=230
xtail9c tail9_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=230 mult=230
xon9 outn tap9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46 $ one 0.42/0.5 device per coefficient unit
xoff9 outp tapb9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46
cdrain9 drain9 vss 150f $ 1 mm across the interleaved array

xtail10a drain10 iref tail10_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240 $ 240 units, 5 per coefficient unit
xtail10b tail10_1 iref tail10_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240
xtail10c tail10_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240
xon10 outn tap10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48 $ one 0.42/0.5 device per coefficient unit
xoff10 outp tapb10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48
cdrain10 drain10 vss 150f $ 1 mm across the interleaved array

xtail11a drain11 iref tail11_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240 $ 240 units, 5 per coefficient unit
xtail11b tail11_1 iref tail11_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240
xtail11c tail11_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240
xon11 outn tap11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48 $ one 0.42/0.5 device per coefficient unit
xoff11 outp tapb11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48
cdrain11 drain11 vss 150f $ 1 mm across the interleaved array

xtail12a drain12 iref tail12_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=230 mult=230 $ 230 units, 5 per coefficient unit
xtail12b tail12_1 iref tail12_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=230 mult=230
xtail12c tail12_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=230 mult=230
xon12 outn tap12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46 $ one 0.42/0.5 device per coefficient unit
xoff12 outp tapb12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46
cdrain12 drain12 vss 150f $ 1 mm across the interleaved array

xtail13a drain13 iref tail13_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=210 mult=210 $ 210 units, 5 per coefficient unit
xtail13b tail13_1 iref tail13_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=210 mult=210
xtail13c tail13_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=210 mult=210
xon13 outn tap13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42 $ one 0.42/0.5 device per coefficient unit
xoff13 outp tapb13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42
cdrain13 drain13 vss 150f $ 1 mm across the interleaved array

xtail14a drain14 iref tail14_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=180 mult=180 $ 180 units, 5 per coefficient unit
xtail14b tail14_1 iref tail14_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=180 mult=180
xtail14c tail14_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=180 mult=180
xon14 outn tap14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36 $ one 0.42/0.5 device per coefficient unit
xoff14 outp tapb14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36
cdrain14 drain14 vss 150f $ 1 mm across the interleaved array

xtail15a drain15 iref tail15_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=140 mult=140 $ 140 units, 5 per coefficient unit
xtail15b tail15_1 iref tail15_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=140 mult=140
xtail15c tail15_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=140 mult=140
xon15 outn tap15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28 $ one 0.42/0.5 device per coefficient unit
xoff15 outp tapb15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28
cdrain15 drain15 vss 150f $ 1 mm across the interleaved array

xtail16a drain16 iref tail16_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=105 mult=105 $ 105 units, 5 per coefficient unit
xtail16b tail16_1 iref tail16_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=105 mult=105
xtail16c tail16_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=105 mult=105
xon16 outn tap16 drain16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21 $ one 0.42/0.5 device per coefficient unit
xoff16 outp tapb16 drain16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21
cdrain16 drain16 vss 150f $ 1 mm across the interleaved array

xtail17a drain17 iref tail17_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=75 mult=75 $ 75 units, 5 per coefficient unit
xtail17b tail17_1 iref tail17_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=75 mult=75
xtail17c tail17_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=75 mult=75
xon17 outn tap17 drain17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15 $ one 0.42/0.5 device per coefficient unit
xoff17 outp tapb17 drain17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15
cdrain17 drain17 vss 150f $ 1 mm across the interleaved array

xtail18a drain18 iref tail18_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50 $ 50 units, 5 per coefficient unit
xtail18b tail18_1 iref tail18_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50
xtail18c tail18_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50
xon18 outn tap18 drain18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10 $ one 0.42/0.5 device per coefficient unit
xoff18 outp tapb18 drain18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10
cdrain18 drain18 vss 150f $ 1 mm across the interleaved array

xtail19a drain19 iref tail19_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30 $ 30 units, 5 per coefficient unit
xtail19b tail19_1 iref tail19_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30
xtail19c tail19_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=30 mult=30
xon19 outn tap19 drain19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6 $ one 0.42/0.5 device per coefficient unit
xoff19 outp tapb19 drain19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6
cdrain19 drain19 vss 150f $ 1 mm across the interleaved array

xtail20a drain20 iref tail20_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 $ 15 units, 5 per coefficient unit
xtail20b tail20_1 iref tail20_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xtail20c tail20_2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xon20 outn tap20 drain20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3 $ one 0.42/0.5 device per coefficient unit
xoff20 outp tapb20 drain20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
cdrain20 drain20 vss 150f $ 1 mm across the interleaved array

* dummy ring
xdummya vss vss dummy_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240 $ 224 around a 64 by 46 array, 16 fill positions
xdummyb dummy_1 vss dummy_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240
xdummyc dummy_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=240 mult=240

* wire loads
cgate iref vss 300f $ 2 mm of gate line
coutp outp vss 100f $ 700 um along the switch row
coutn outn vss 100f $ 700 um along the switch row
.ends dac_core
