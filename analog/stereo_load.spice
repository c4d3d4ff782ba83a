* Stereo output loads

.subckt stereo_load vdd outp outn outp2 outn2 vss

* loads
* Each load is two parallel branches of two mono-load resistors in series: the same 1972 Ohm
* at four times the area, for half the mismatch of one resistor. The cell holds two mirrored
* halves, each with one branch of every load, in the order outp outp2 outn outn2 | outn2 outn
* outp2 outp, so a gradient across the cell moves both channels alike.
xdummyleft vss vss vss sky130_fd_pr__res_high_po_2p85 l=16.07 $ shorted dummy at each end
xoutpahead vdd outp_a vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutpafoot outp_a outp vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutp2ahead vdd outp2_a vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutp2afoot outp2_a outp2 vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutnahead vdd outn_a vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutnafoot outn_a outn vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutn2ahead vdd outn2_a vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutn2afoot outn2_a outn2 vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutn2bhead vdd outn2_b vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutn2bfoot outn2_b outn2 vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutnbhead vdd outn_b vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutnbfoot outn_b outn vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutp2bhead vdd outp2_b vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutp2bfoot outp2_b outp2 vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutpbhead vdd outp_b vss sky130_fd_pr__res_high_po_2p85 l=16.07
xoutpbfoot outp_b outp vss sky130_fd_pr__res_high_po_2p85 l=16.07
xdummyright vss vss vss sky130_fd_pr__res_high_po_2p85 l=16.07
.ends stereo_load
