* Matched current core

* Mirror unit
* Every mirror device is this unit, three 0.5/20 fingers in series (L = 60 um for flicker noise).
* A 0.42 um finger of this length gets a negative Pclm at ss, which the simulator rejects.
* Instance it with m set to the unit count and count set to the same number: m scales the
* current, and count scales the mismatch draw, because the m copies share one draw.
.subckt mirror_unit d g s b count=1
xa d g inner1 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={count}
xb inner1 g inner2 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={count}
xc inner2 g s b sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult={count}
.ends mirror_unit

.subckt dac_core tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd vss

* reference diode
xref iref iref vss vss mirror_unit m=251 count=251 $ N0 = 251 units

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
xtrim0 iref gate0 vss vss mirror_unit m=1 count=1 $ 1 unit
xpass0p iref bar0 gate0 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32 $ 256 um keeps the switch under 1 kOhm at sf_cold and ss_cold
xpass0n iref true0 gate0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lowers the switch at tt and ff_hot
xclamp0 gate0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an unused unit off, no current

xtrim1 iref gate1 vss vss mirror_unit m=2 count=2 $ 2 units
xpass1p iref bar1 gate1 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
xpass1n iref true1 gate1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp1 gate1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim2 iref gate2 vss vss mirror_unit m=4 count=4 $ 4 units
xpass2p iref bar2 gate2 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
xpass2n iref true2 gate2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp2 gate2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim3 iref gate3 vss vss mirror_unit m=8 count=8 $ 8 units
xpass3p iref bar3 gate3 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
xpass3n iref true3 gate3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp3 gate3 bar3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim4 iref gate4 vss vss mirror_unit m=16 count=16 $ 16 units
xpass4p iref bar4 gate4 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
xpass4n iref true4 gate4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp4 gate4 bar4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim5 iref gate5 vss vss mirror_unit m=32 count=32 $ 32 units
xpass5p iref bar5 gate5 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
xpass5n iref true5 gate5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp5 gate5 bar5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim6 iref gate6 vss vss mirror_unit m=64 count=64 $ 64 units
xpass6p iref bar6 gate6 iref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32
xpass6n iref true6 gate6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp6 gate6 bar6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails and switch pairs
xtail1 drain1 iref vss vss mirror_unit m=15 count=15 $ 15 units, 5 per coefficient unit
xon1 outn tap1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3 $ one 0.42/0.5 device per coefficient unit
xoff1 outp tapb1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3

xtail2 drain2 iref vss vss mirror_unit m=30 count=30 $ 30 units, 5 per coefficient unit
xon2 outn tap2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6 $ one 0.42/0.5 device per coefficient unit
xoff2 outp tapb2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6

xtail3 drain3 iref vss vss mirror_unit m=50 count=50 $ 50 units, 5 per coefficient unit
xon3 outn tap3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10 $ one 0.42/0.5 device per coefficient unit
xoff3 outp tapb3 drain3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10

xtail4 drain4 iref vss vss mirror_unit m=75 count=75 $ 75 units, 5 per coefficient unit
xon4 outn tap4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15 $ one 0.42/0.5 device per coefficient unit
xoff4 outp tapb4 drain4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15

xtail5 drain5 iref vss vss mirror_unit m=105 count=105 $ 105 units, 5 per coefficient unit
xon5 outn tap5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21 $ one 0.42/0.5 device per coefficient unit
xoff5 outp tapb5 drain5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21

xtail6 drain6 iref vss vss mirror_unit m=140 count=140 $ 140 units, 5 per coefficient unit
xon6 outn tap6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28 $ one 0.42/0.5 device per coefficient unit
xoff6 outp tapb6 drain6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28

xtail7 drain7 iref vss vss mirror_unit m=180 count=180 $ 180 units, 5 per coefficient unit
xon7 outn tap7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36 $ one 0.42/0.5 device per coefficient unit
xoff7 outp tapb7 drain7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36

xtail8 drain8 iref vss vss mirror_unit m=210 count=210 $ 210 units, 5 per coefficient unit
xon8 outn tap8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42 $ one 0.42/0.5 device per coefficient unit
xoff8 outp tapb8 drain8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42

xtail9 drain9 iref vss vss mirror_unit m=230 count=230 $ 230 units, 5 per coefficient unit
xon9 outn tap9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46 $ one 0.42/0.5 device per coefficient unit
xoff9 outp tapb9 drain9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46

xtail10 drain10 iref vss vss mirror_unit m=240 count=240 $ 240 units, 5 per coefficient unit
xon10 outn tap10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48 $ one 0.42/0.5 device per coefficient unit
xoff10 outp tapb10 drain10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48

xtail11 drain11 iref vss vss mirror_unit m=240 count=240 $ 240 units, 5 per coefficient unit
xon11 outn tap11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48 $ one 0.42/0.5 device per coefficient unit
xoff11 outp tapb11 drain11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=48 mult=48

xtail12 drain12 iref vss vss mirror_unit m=230 count=230 $ 230 units, 5 per coefficient unit
xon12 outn tap12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46 $ one 0.42/0.5 device per coefficient unit
xoff12 outp tapb12 drain12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46 mult=46

xtail13 drain13 iref vss vss mirror_unit m=210 count=210 $ 210 units, 5 per coefficient unit
xon13 outn tap13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42 $ one 0.42/0.5 device per coefficient unit
xoff13 outp tapb13 drain13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=42 mult=42

xtail14 drain14 iref vss vss mirror_unit m=180 count=180 $ 180 units, 5 per coefficient unit
xon14 outn tap14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36 $ one 0.42/0.5 device per coefficient unit
xoff14 outp tapb14 drain14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=36 mult=36

xtail15 drain15 iref vss vss mirror_unit m=140 count=140 $ 140 units, 5 per coefficient unit
xon15 outn tap15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28 $ one 0.42/0.5 device per coefficient unit
xoff15 outp tapb15 drain15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28 mult=28

xtail16 drain16 iref vss vss mirror_unit m=105 count=105 $ 105 units, 5 per coefficient unit
xon16 outn tap16 drain16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21 $ one 0.42/0.5 device per coefficient unit
xoff16 outp tapb16 drain16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=21 mult=21

xtail17 drain17 iref vss vss mirror_unit m=75 count=75 $ 75 units, 5 per coefficient unit
xon17 outn tap17 drain17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15 $ one 0.42/0.5 device per coefficient unit
xoff17 outp tapb17 drain17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15 mult=15

xtail18 drain18 iref vss vss mirror_unit m=50 count=50 $ 50 units, 5 per coefficient unit
xon18 outn tap18 drain18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10 $ one 0.42/0.5 device per coefficient unit
xoff18 outp tapb18 drain18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10 mult=10

xtail19 drain19 iref vss vss mirror_unit m=30 count=30 $ 30 units, 5 per coefficient unit
xon19 outn tap19 drain19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6 $ one 0.42/0.5 device per coefficient unit
xoff19 outp tapb19 drain19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6

xtail20 drain20 iref vss vss mirror_unit m=15 count=15 $ 15 units, 5 per coefficient unit
xon20 outn tap20 drain20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3 $ one 0.42/0.5 device per coefficient unit
xoff20 outp tapb20 drain20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3

* dummies
* The dummy rows, the row ends and the spare places sit on the gate line. All four diffusions
* of a dummy unit are on vss, so each finger stands alone here with drain and source on vss.
xdummy vss iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2661 $ 887 units of three fingers
.ends dac_core
