* FIR-DAC macro

.subckt firdac clk din mute trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd vss

* clock and delay line
xclock clk mute ph1 ph1b ph2 ph2b muted mutedb vdd vss clock_gen
xline din
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ ph1 ph1b ph2 ph2b muted mutedb vdd vss delay_line

* matched core and loads
xcore
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd vss dac_core
xload vdd outp outn vss load

* tap lines to the switch pairs, about 150 um of metal 2 each
cwire_tap1 tap1 vss 25f
cwire_tapb1 tapb1 vss 25f
cwire_tap2 tap2 vss 25f
cwire_tapb2 tapb2 vss 25f
cwire_tap3 tap3 vss 25f
cwire_tapb3 tapb3 vss 25f
cwire_tap4 tap4 vss 25f
cwire_tapb4 tapb4 vss 25f
cwire_tap5 tap5 vss 25f
cwire_tapb5 tapb5 vss 25f
cwire_tap6 tap6 vss 25f
cwire_tapb6 tapb6 vss 25f
cwire_tap7 tap7 vss 25f
cwire_tapb7 tapb7 vss 25f
cwire_tap8 tap8 vss 25f
cwire_tapb8 tapb8 vss 25f
cwire_tap9 tap9 vss 25f
cwire_tapb9 tapb9 vss 25f
cwire_tap10 tap10 vss 25f
cwire_tapb10 tapb10 vss 25f
cwire_tap11 tap11 vss 25f
cwire_tapb11 tapb11 vss 25f
cwire_tap12 tap12 vss 25f
cwire_tapb12 tapb12 vss 25f
cwire_tap13 tap13 vss 25f
cwire_tapb13 tapb13 vss 25f
cwire_tap14 tap14 vss 25f
cwire_tapb14 tapb14 vss 25f
cwire_tap15 tap15 vss 25f
cwire_tapb15 tapb15 vss 25f
cwire_tap16 tap16 vss 25f
cwire_tapb16 tapb16 vss 25f
cwire_tap17 tap17 vss 25f
cwire_tapb17 tapb17 vss 25f
cwire_tap18 tap18 vss 25f
cwire_tapb18 tapb18 vss 25f
cwire_tap19 tap19 vss 25f
cwire_tapb19 tapb19 vss 25f
cwire_tap20 tap20 vss 25f
cwire_tapb20 tapb20 vss 25f

* output lines across the core, about 300 um each
cwire_outp outp vss 50f
cwire_outn outn vss 50f
.ends firdac
