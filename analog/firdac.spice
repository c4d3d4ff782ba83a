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

* antenna diodes at the inputs that reach a gate
* The kit's smallest n diode, as the standard cells' antenna diode takes.
xantenna_clk vss clk sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_din vss din sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_mute vss mute sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim0 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim1 vss trim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim2 vss trim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim3 vss trim3 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim4 vss trim4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim5 vss trim5 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xantenna_trim6 vss trim6 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends firdac
