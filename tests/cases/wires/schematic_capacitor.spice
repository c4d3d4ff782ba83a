* Small macro for the wire tests

.subckt firdac clk outp vdd vss
xclock clk ph1 vdd vss clock_gen
xline tap1 tap2 ph1 vdd vss delay_line
cwire tap1 vss 25f
xantenna vss clk sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends firdac
