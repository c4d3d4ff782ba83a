* Small macro for the wire tests

.subckt firdac clk outp vdd vss
xclock clk ph1 vdd vss clock_gen
xline tap1 tap2 ph1 vdd vss delay_line
xcore tap1 tap2 outp vdd vss dac_core
xantenna vss clk sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
.ends firdac
