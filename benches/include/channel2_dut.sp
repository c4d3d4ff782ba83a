* Second channel with the first channel's taps static

* trim code 64 through 200 Ohm
vhigh high 0 {vdd}
rtrim0 0 trim0 200
rtrim1 0 trim1 200
rtrim2 0 trim2 200
rtrim3 0 trim3 200
rtrim4 0 trim4 200
rtrim5 0 trim5 200
rtrim6 high trim6 200

* first channel's taps through 200 Ohm, 1 to 10 high
rtap1 high tap1 200
rtap2 high tap2 200
rtap3 high tap3 200
rtap4 high tap4 200
rtap5 high tap5 200
rtap6 high tap6 200
rtap7 high tap7 200
rtap8 high tap8 200
rtap9 high tap9 200
rtap10 high tap10 200
rtap11 0 tap11 200
rtap12 0 tap12 200
rtap13 0 tap13 200
rtap14 0 tap14 200
rtap15 0 tap15 200
rtap16 0 tap16 200
rtap17 0 tap17 200
rtap18 0 tap18 200
rtap19 0 tap19 200
rtap20 0 tap20 200
rtapb1 0 tapb1 200
rtapb2 0 tapb2 200
rtapb3 0 tapb3 200
rtapb4 0 tapb4 200
rtapb5 0 tapb5 200
rtapb6 0 tapb6 200
rtapb7 0 tapb7 200
rtapb8 0 tapb8 200
rtapb9 0 tapb9 200
rtapb10 0 tapb10 200
rtapb11 high tapb11 200
rtapb12 high tapb12 200
rtapb13 high tapb13 200
rtapb14 high tapb14 200
rtapb15 high tapb15 200
rtapb16 high tapb16 200
rtapb17 high tapb17 200
rtapb18 high tapb18 200
rtapb19 high tapb19 200
rtapb20 high tapb20 200

* core, second channel and loads
* Only the slices' line switches. The core still holds M_ref and the trim, which the slices
* mirror through the iref net.
xcore tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd 0 dac_core
xclock clk mute ph1 ph1b ph2 ph2b muted mutedb vdd 0 clock_gen
xslices din2 ph1 ph1b ph2 ph2b muted mutedb iref outp2 outn2 vdd 0 slices
xload vdd outp outn outp2 outn2 0 stereo_load

* next stages
coutp outp 0 2p
coutn outn 0 2p
coutp2 outp2 0 2p
coutn2 outn2 0 2p

* Guess the phase lines, because the cross-coupled clock gates need thousands of gmin steps
* without it.
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0
