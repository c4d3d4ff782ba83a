* Output loads

.subckt load vdd outp outn vss
xdummyleft vss vss vss sky130_fd_pr__res_high_po_2p85 l=16.07 $ shorted dummy, matches the outer edge of xloadp
xloadp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=16.07 $ 1972 Ohm at tt and 25 C, centres the trim span on 800 mV
xloadn vdd outn vss sky130_fd_pr__res_high_po_2p85 l=16.07 $ matched to xloadp
xdummyright vss vss vss sky130_fd_pr__res_high_po_2p85 l=16.07 $ shorted dummy, matches the outer edge of xloadn
.ends load
