* Dynamic delay line
.subckt delay_line din tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10
+ tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ ph1 ph1b ph2 ph2b muted mutedb vdd vss

* Stages
* While muted, the master nodes are pulled to the state of a 50% frame, stages 1, 2, 7 to 10 and
* 15 to 18 high. Those taps hold 255 of the 510 coefficient units, so the muted output is zero,
* and 50% frames resume from it without a transient.
x1 din q1 tap1 tapb1 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x2 q1 q2 tap2 tapb2 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x3 q2 q3 tap3 tapb3 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x4 q3 q4 tap4 tapb4 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x5 q4 q5 tap5 tapb5 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x6 q5 q6 tap6 tapb6 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x7 q6 q7 tap7 tapb7 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x8 q7 q8 tap8 tapb8 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x9 q8 q9 tap9 tapb9 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x10 q9 q10 tap10 tapb10 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x11 q10 q11 tap11 tapb11 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x12 q11 q12 tap12 tapb12 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x13 q12 q13 tap13 tapb13 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x14 q13 q14 tap14 tapb14 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x15 q14 q15 tap15 tapb15 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x16 q15 q16 tap16 tapb16 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x17 q16 q17 tap17 tapb17 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x18 q17 q18 tap18 tapb18 ph1 ph1b ph2 ph2b muted mutedb vdd vdd vss delay_stage
x19 q18 q19 tap19 tapb19 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage
x20 q19 q20 tap20 tapb20 ph1 ph1b ph2 ph2b muted mutedb vss vdd vss delay_stage

* Dummy load
* Stage 20 and the phase 1 lines see the input of one more stage, as every other stage does.
xdn q20 ph1 nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master gate
xdp q20 ph1b nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master gate
xdin ndo nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the master inverter
xdip ndo nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; copy of the master inverter
xdrn nd muted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the mute pull, to vss
xdrp nd mutedb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the mute pull, to vss
.ends delay_line
