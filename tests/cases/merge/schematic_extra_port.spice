* two_taps, schematic with its ports in another order

.subckt mirror_unit d g s b count=1
xa d g inner1 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult={count}
xb inner1 g inner2 b sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult={count}
xc inner2 g s b sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult={count}
.ends mirror_unit

.subckt two_taps tap1 tapb1 tap2 tapb2 trim0 iref outp outn
+ vdd vss spare
xref iref iref vss vss mirror_unit m=2 count=2
.ends two_taps
