* Output loads
.subckt load vdd outp outn vss
xrp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=12
xrn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=12
.ends load
