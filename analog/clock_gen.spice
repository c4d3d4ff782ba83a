* Two-phase clock generator
.subckt clock_gen clk mute ph1 ph1b ph2 ph2b muted mutedb vdd vss

* Clock delay to the input gate
* Only the rising edge of cd is slowed. The mute latch closes as clk rises and settles before cd
* reaches the input gate, so a mute edge just ahead of the rising clock cannot cut a phase short.
xj0n cs clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow fall, sets the latch margin
xj0p cs clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast edge
xj1n cd cs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fast edge
xj1p cd cs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise, sets the latch margin

* Mute latch enable, le = nor(clk, cd)
* The latch opens only once cd is low too, when the input gate already sees a low clock.
xl0n1 le clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parallel pull-down, minimum
xl0n2 le cd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parallel pull-down, minimum
xl0p1 r0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, four times n
xl0p2 le cd r0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, four times n
xl1n leb le vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xl1p leb le vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n

* Mute latch, transparent while clk is low
xl2n mute le l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input gate, minimum
xl2p mute leb l1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input gate, minimum
xl3n l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xl3p l2 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xl4n l3 l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xl4p l3 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xl5n l3 leb l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback gate, minimum
xl5p l3 le l1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback gate, minimum

* Mute line drivers
xm0n muted l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 21 pull gates and 60 fF of drawn line, static
xm0p muted l2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xm1n mutedb l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as muted
xm1p mutedb l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n

* Input gate, ckb = nand(cd, l2)
* l2 is low while muted, which holds ckb high as for a low clock.
xi0n1 ckb cd r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xi0n2 r1 l2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xi0p1 ckb cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
xi0p2 ckb l2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up

* Clock buffer
xi1n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives one gate input
xi1p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n

* Phase 1 gate, a1 = nor(ckb, f2d)
xa1n1 a1 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parallel pull-down, minimum
xa1n2 a1 f2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parallel pull-down, minimum
xa1p1 s1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, four times n
xa1p2 a1 f2d s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; two in series, four times n

* Phase 2 gate, a2 = nor(ck, f1d)
xa2n1 a2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xa2n2 a2 f1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xa2p1 s2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as phase 1
xa2p2 a2 f1d s2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as phase 1

* Phase 1 split
* Both polarities are two stages deep from a1. The always-on pass gate stands in for the inverter
* of the other path, so ph1b does not lag ph1.
xc1n c1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives one driver gate
xc1p c1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xt1n a1 vdd d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches the inverter delay
xt1p a1 vss d1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches the inverter delay

* Phase 1 drivers
xd1n ph1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 21 gates and 74 fF of drawn line
xd1p ph1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n
xe1n ph1b d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same load as ph1
xe1p ph1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n

* Phase 2 split
xc2n c2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xc2p c2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1
xt2n a2 vdd d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xt2p a2 vss d2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1

* Phase 2 drivers
xd2n ph2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as phase 1
xd2p ph2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as phase 1
xe2n ph2b d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as phase 1
xe2p ph2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as phase 1

* Phase 1 window sense, f1 = ph1 or not ph1b
* The feedback is taken from both driven lines, so phase 2 waits until neither device of a
* phase 1 gate can conduct.
xg1n g1 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on ph1
xg1p g1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n
xf1n1 f1 g1 m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xf1n2 m1 ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xf1p1 f1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up
xf1p2 f1 ph1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up

* Phase 1 end delay
* Only the falling edge of f1 is slowed. The long devices set the non-overlap gap, about 0.8 ns
* at ff_hot and 2.1 ns at ss_cold with the drawn wiring, whose 13 fF on f1d and 5 fF on h1 the
* lengths are sized for.
xh1n h1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fast edge
xh1p h1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise, sets the gap
xk1n f1d h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow fall, sets the gap
xk1p f1d h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast edge

* Phase 2 window sense, f2 = ph2 or not ph2b
xg2n g2 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xg2p g2 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1
xf2n1 f2 g2 m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1
xf2n2 m2 ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1
xf2p1 f2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1
xf2p2 f2 ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1

* Phase 2 end delay
xh2n h2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xh2p h2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xk2n f2d h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as phase 1
xk2p f2d h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as phase 1
.ends clock_gen
