* Static fixture of both channels

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vref ref 0 {vdd}
iref ref iref 25u

* first channel's taps, all ones
vones ones 0 {vdd}
vzeros zeros 0 0
rtap1 ones tap1 200
rtap2 ones tap2 200
rtap3 ones tap3 200
rtap4 ones tap4 200
rtap5 ones tap5 200
rtap6 ones tap6 200
rtap7 ones tap7 200
rtap8 ones tap8 200
rtap9 ones tap9 200
rtap10 ones tap10 200
rtap11 ones tap11 200
rtap12 ones tap12 200
rtap13 ones tap13 200
rtap14 ones tap14 200
rtap15 ones tap15 200
rtap16 ones tap16 200
rtap17 ones tap17 200
rtap18 ones tap18 200
rtap19 ones tap19 200
rtap20 ones tap20 200
rtapb1 zeros tapb1 200
rtapb2 zeros tapb2 200
rtapb3 zeros tapb3 200
rtapb4 zeros tapb4 200
rtapb5 zeros tapb5 200
rtapb6 zeros tapb6 200
rtapb7 zeros tapb7 200
rtapb8 zeros tapb8 200
rtapb9 zeros tapb9 200
rtapb10 zeros tapb10 200
rtapb11 zeros tapb11 200
rtapb12 zeros tapb12 200
rtapb13 zeros tapb13 200
rtapb14 zeros tapb14 200
rtapb15 zeros tapb15 200
rtapb16 zeros tapb16 200
rtapb17 zeros tapb17 200
rtapb18 zeros tapb18 200
rtapb19 zeros tapb19 200
rtapb20 zeros tapb20 200

* second channel's taps, all ones
* Each tap has a source of its own, so that a bench can set one tap at a time.
vslice1 slice_drive1 0 {vdd}
rslice1 slice_drive1 slice_tap1 200
vslice2 slice_drive2 0 {vdd}
rslice2 slice_drive2 slice_tap2 200
vslice3 slice_drive3 0 {vdd}
rslice3 slice_drive3 slice_tap3 200
vslice4 slice_drive4 0 {vdd}
rslice4 slice_drive4 slice_tap4 200
vslice5 slice_drive5 0 {vdd}
rslice5 slice_drive5 slice_tap5 200
vslice6 slice_drive6 0 {vdd}
rslice6 slice_drive6 slice_tap6 200
vslice7 slice_drive7 0 {vdd}
rslice7 slice_drive7 slice_tap7 200
vslice8 slice_drive8 0 {vdd}
rslice8 slice_drive8 slice_tap8 200
vslice9 slice_drive9 0 {vdd}
rslice9 slice_drive9 slice_tap9 200
vslice10 slice_drive10 0 {vdd}
rslice10 slice_drive10 slice_tap10 200
vslice11 slice_drive11 0 {vdd}
rslice11 slice_drive11 slice_tap11 200
vslice12 slice_drive12 0 {vdd}
rslice12 slice_drive12 slice_tap12 200
vslice13 slice_drive13 0 {vdd}
rslice13 slice_drive13 slice_tap13 200
vslice14 slice_drive14 0 {vdd}
rslice14 slice_drive14 slice_tap14 200
vslice15 slice_drive15 0 {vdd}
rslice15 slice_drive15 slice_tap15 200
vslice16 slice_drive16 0 {vdd}
rslice16 slice_drive16 slice_tap16 200
vslice17 slice_drive17 0 {vdd}
rslice17 slice_drive17 slice_tap17 200
vslice18 slice_drive18 0 {vdd}
rslice18 slice_drive18 slice_tap18 200
vslice19 slice_drive19 0 {vdd}
rslice19 slice_drive19 slice_tap19 200
vslice20 slice_drive20 0 {vdd}
rslice20 slice_drive20 slice_tap20 200
vslice21 slice_drive21 0 {vdd}
rslice21 slice_drive21 slice_tap21 200
vslice22 slice_drive22 0 {vdd}
rslice22 slice_drive22 slice_tap22 200
vslice23 slice_drive23 0 {vdd}
rslice23 slice_drive23 slice_tap23 200
vslice24 slice_drive24 0 {vdd}
rslice24 slice_drive24 slice_tap24 200
vslice25 slice_drive25 0 {vdd}
rslice25 slice_drive25 slice_tap25 200
vslice26 slice_drive26 0 {vdd}
rslice26 slice_drive26 slice_tap26 200
vslice27 slice_drive27 0 {vdd}
rslice27 slice_drive27 slice_tap27 200
vslice28 slice_drive28 0 {vdd}
rslice28 slice_drive28 slice_tap28 200
vslice29 slice_drive29 0 {vdd}
rslice29 slice_drive29 slice_tap29 200
vslice30 slice_drive30 0 {vdd}
rslice30 slice_drive30 slice_tap30 200
vslice31 slice_drive31 0 {vdd}
rslice31 slice_drive31 slice_tap31 200
vslice32 slice_drive32 0 {vdd}
rslice32 slice_drive32 slice_tap32 200
vslice33 slice_drive33 0 {vdd}
rslice33 slice_drive33 slice_tap33 200
vslice34 slice_drive34 0 {vdd}
rslice34 slice_drive34 slice_tap34 200
vslice35 slice_drive35 0 {vdd}
rslice35 slice_drive35 slice_tap35 200
vslice36 slice_drive36 0 {vdd}
rslice36 slice_drive36 slice_tap36 200
vslice37 slice_drive37 0 {vdd}
rslice37 slice_drive37 slice_tap37 200
vslice38 slice_drive38 0 {vdd}
rslice38 slice_drive38 slice_tap38 200
vslice39 slice_drive39 0 {vdd}
rslice39 slice_drive39 slice_tap39 200
vslice40 slice_drive40 0 {vdd}
rslice40 slice_drive40 slice_tap40 200
vslice41 slice_drive41 0 {vdd}
rslice41 slice_drive41 slice_tap41 200
vslice42 slice_drive42 0 {vdd}
rslice42 slice_drive42 slice_tap42 200
vslice43 slice_drive43 0 {vdd}
rslice43 slice_drive43 slice_tap43 200
vslice44 slice_drive44 0 {vdd}
rslice44 slice_drive44 slice_tap44 200
vsliceb1 slice_driveb1 0 0
rsliceb1 slice_driveb1 slice_tapb1 200
vsliceb2 slice_driveb2 0 0
rsliceb2 slice_driveb2 slice_tapb2 200
vsliceb3 slice_driveb3 0 0
rsliceb3 slice_driveb3 slice_tapb3 200
vsliceb4 slice_driveb4 0 0
rsliceb4 slice_driveb4 slice_tapb4 200
vsliceb5 slice_driveb5 0 0
rsliceb5 slice_driveb5 slice_tapb5 200
vsliceb6 slice_driveb6 0 0
rsliceb6 slice_driveb6 slice_tapb6 200
vsliceb7 slice_driveb7 0 0
rsliceb7 slice_driveb7 slice_tapb7 200
vsliceb8 slice_driveb8 0 0
rsliceb8 slice_driveb8 slice_tapb8 200
vsliceb9 slice_driveb9 0 0
rsliceb9 slice_driveb9 slice_tapb9 200
vsliceb10 slice_driveb10 0 0
rsliceb10 slice_driveb10 slice_tapb10 200
vsliceb11 slice_driveb11 0 0
rsliceb11 slice_driveb11 slice_tapb11 200
vsliceb12 slice_driveb12 0 0
rsliceb12 slice_driveb12 slice_tapb12 200
vsliceb13 slice_driveb13 0 0
rsliceb13 slice_driveb13 slice_tapb13 200
vsliceb14 slice_driveb14 0 0
rsliceb14 slice_driveb14 slice_tapb14 200
vsliceb15 slice_driveb15 0 0
rsliceb15 slice_driveb15 slice_tapb15 200
vsliceb16 slice_driveb16 0 0
rsliceb16 slice_driveb16 slice_tapb16 200
vsliceb17 slice_driveb17 0 0
rsliceb17 slice_driveb17 slice_tapb17 200
vsliceb18 slice_driveb18 0 0
rsliceb18 slice_driveb18 slice_tapb18 200
vsliceb19 slice_driveb19 0 0
rsliceb19 slice_driveb19 slice_tapb19 200
vsliceb20 slice_driveb20 0 0
rsliceb20 slice_driveb20 slice_tapb20 200
vsliceb21 slice_driveb21 0 0
rsliceb21 slice_driveb21 slice_tapb21 200
vsliceb22 slice_driveb22 0 0
rsliceb22 slice_driveb22 slice_tapb22 200
vsliceb23 slice_driveb23 0 0
rsliceb23 slice_driveb23 slice_tapb23 200
vsliceb24 slice_driveb24 0 0
rsliceb24 slice_driveb24 slice_tapb24 200
vsliceb25 slice_driveb25 0 0
rsliceb25 slice_driveb25 slice_tapb25 200
vsliceb26 slice_driveb26 0 0
rsliceb26 slice_driveb26 slice_tapb26 200
vsliceb27 slice_driveb27 0 0
rsliceb27 slice_driveb27 slice_tapb27 200
vsliceb28 slice_driveb28 0 0
rsliceb28 slice_driveb28 slice_tapb28 200
vsliceb29 slice_driveb29 0 0
rsliceb29 slice_driveb29 slice_tapb29 200
vsliceb30 slice_driveb30 0 0
rsliceb30 slice_driveb30 slice_tapb30 200
vsliceb31 slice_driveb31 0 0
rsliceb31 slice_driveb31 slice_tapb31 200
vsliceb32 slice_driveb32 0 0
rsliceb32 slice_driveb32 slice_tapb32 200
vsliceb33 slice_driveb33 0 0
rsliceb33 slice_driveb33 slice_tapb33 200
vsliceb34 slice_driveb34 0 0
rsliceb34 slice_driveb34 slice_tapb34 200
vsliceb35 slice_driveb35 0 0
rsliceb35 slice_driveb35 slice_tapb35 200
vsliceb36 slice_driveb36 0 0
rsliceb36 slice_driveb36 slice_tapb36 200
vsliceb37 slice_driveb37 0 0
rsliceb37 slice_driveb37 slice_tapb37 200
vsliceb38 slice_driveb38 0 0
rsliceb38 slice_driveb38 slice_tapb38 200
vsliceb39 slice_driveb39 0 0
rsliceb39 slice_driveb39 slice_tapb39 200
vsliceb40 slice_driveb40 0 0
rsliceb40 slice_driveb40 slice_tapb40 200
vsliceb41 slice_driveb41 0 0
rsliceb41 slice_driveb41 slice_tapb41 200
vsliceb42 slice_driveb42 0 0
rsliceb42 slice_driveb42 slice_tapb42 200
vsliceb43 slice_driveb43 0 0
rsliceb43 slice_driveb43 slice_tapb43 200
vsliceb44 slice_driveb44 0 0
rsliceb44 slice_driveb44 slice_tapb44 200

* code 64
vbit0 bit0 0 0
rtrim0 bit0 trim0 200
vbit1 bit1 0 0
rtrim1 bit1 trim1 200
vbit2 bit2 0 0
rtrim2 bit2 trim2 200
vbit3 bit3 0 0
rtrim3 bit3 trim3 200
vbit4 bit4 0 0
rtrim4 bit4 trim4 200
vbit5 bit5 0 0
rtrim5 bit5 trim5 200
vbit6 bit6 0 {vdd}
rtrim6 bit6 trim6 200

* core and first channel
xcore tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd vss dac_core

* second channel's tails, with its outn current read between the tails and the load
* The tails' gates join the core's gate line through the iref net, as in the stereo top level.
xtails slice_tap1 slice_tap2 slice_tap3 slice_tap4 slice_tap5 slice_tap6 slice_tap7 slice_tap8 slice_tap9 slice_tap10 slice_tap11 slice_tap12 slice_tap13 slice_tap14 slice_tap15 slice_tap16 slice_tap17 slice_tap18 slice_tap19 slice_tap20 slice_tap21 slice_tap22
+ slice_tap23 slice_tap24 slice_tap25 slice_tap26 slice_tap27 slice_tap28 slice_tap29 slice_tap30 slice_tap31 slice_tap32 slice_tap33 slice_tap34 slice_tap35 slice_tap36 slice_tap37 slice_tap38 slice_tap39 slice_tap40 slice_tap41 slice_tap42 slice_tap43 slice_tap44
+ slice_tapb1 slice_tapb2 slice_tapb3 slice_tapb4 slice_tapb5 slice_tapb6 slice_tapb7 slice_tapb8 slice_tapb9 slice_tapb10 slice_tapb11 slice_tapb12 slice_tapb13 slice_tapb14 slice_tapb15 slice_tapb16 slice_tapb17 slice_tapb18 slice_tapb19 slice_tapb20 slice_tapb21 slice_tapb22
+ slice_tapb23 slice_tapb24 slice_tapb25 slice_tapb26 slice_tapb27 slice_tapb28 slice_tapb29 slice_tapb30 slice_tapb31 slice_tapb32 slice_tapb33 slice_tapb34 slice_tapb35 slice_tapb36 slice_tapb37 slice_tapb38 slice_tapb39 slice_tapb40 slice_tapb41 slice_tapb42 slice_tapb43 slice_tapb44
+ iref outp2 tails_outn vss slice_tails
vsense outn2 tails_outn 0

* loads of both channels and the next stages
xload vdd outp outn outp2 outn2 vss stereo_load
cnextp outp vss 2p
cnextn outn vss 2p
cnextp2 outp2 vss 2p
cnextn2 outn2 vss 2p
