* Stereo FIR-DAC macro

.subckt firdac_stereo clk din din2 mute trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn outp2 outn2 vdd vss

* first channel
xclock clk mute ph1 ph1b ph2 ph2b muted mutedb vdd vss clock_gen
xline din
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ ph1 ph1b ph2 ph2b muted mutedb vdd vss delay_line
xcore
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd vss dac_core

* estimated wiring of the first channel's tap straps
* 25 fF a strap, as the mono macro was simulated before it was drawn.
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

* second channel
* The slices' tails mirror M_ref from the core's gate line, which is the iref net, so they
* take the same trim.
xclock2 clk mute ph1_2 ph1b_2 ph2_2 ph2b_2 muted_2 mutedb_2 vdd vss clock_gen
xslices din2 ph1_2 ph1b_2 ph2_2 ph2b_2 muted_2 mutedb_2 iref outp2 outn2 vdd vss slices

* loads of both channels
xload vdd outp outn outp2 outn2 vss stereo_load

* antenna diodes at the inputs that reach a gate
xantenna_clk vss clk sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_din vss din sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_din2 vss din2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_mute vss mute sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim0 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim1 vss trim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim2 vss trim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim3 vss trim3 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim4 vss trim4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim5 vss trim5 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim6 vss trim6 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends firdac_stereo
