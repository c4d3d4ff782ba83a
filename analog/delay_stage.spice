* Dynamic delay stage
.subckt delay_stage d q tap tapb ph1 ph1b ph2 ph2b muted mutedb rest vdd vss

* Master gate, open while clk is high
xm1n d ph1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, cuts off-state leakage at ff_hot
xm1p d ph1b n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, cuts off-state leakage at ff_hot

* Mute pull, n1 to rest while muted
xr1n n1 muted rest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the master gate
xr1p n1 mutedb rest vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, a minimum length leaks a stored 0 away at ff_hot

* Master inverter
xi1n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one gate
xi1p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n, also holds n1

* Slave gate, open while clk is low
xm2n n2 ph2 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the master gate
xm2p n2 ph2b n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the master gate

* Slave inverter
xi2n q n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; next stage and one buffer
xi2p q n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice n

* Tap buffers
* tap is driven from n3 and tapb from q, one inverter apart. Each buffer rises fast and falls
* slowly, and its high threshold delays the fall further, so the switch gates cross near the top
* of the swing and the pair never turns off.
xtn tap n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow fall, 2.7 ns at ss_cold
xtp tap n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fast rise into 45 fF
xbn tapb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as tap
xbp tapb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as tap
.ends delay_stage
