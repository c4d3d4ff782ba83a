* Clock generator under test and its readings

.param period=81.380208n
.param edge=0.5n
.param start=10n

* Supplies
vsup vdd 0 {vdd}

* Clock through a 200 Ohm source
vclk clksrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 200

* Data input held low
vdin dinsrc 0 0
rdin dinsrc din 200

* Mute held low through a 200 Ohm source
vmute mutesrc 0 0
rmute mutesrc mute 200

xgen clk mute ph1 ph1b ph2 ph2b muted mutedb vdd 0 clock_gen
xline din tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10
+ tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ ph1 ph1b ph2 ph2b muted mutedb vdd 0 delay_line

* Start in phase 2
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0

* Resolve the phase edges
* The default step control misplaces the 0.3 V crossings by up to 0.15 ns at ff_hot, so the
* truncation error tolerance is tightened.
.option trtol=1

.control
set num_threads=1
save v(vdd) v(clk) v(ph1) v(ph1b) v(ph2) v(ph2b)
echo "Running four clocks"
tran 10p 340n 0 1n

* Check the operating point
* clk is low at the start, so only the phase 2 gates may conduct.
let vsup = v(vdd)[0]
if (v(ph2)[0] lt vsup - 0.05) | (v(ph2b)[0] gt 0.05) | (v(ph1)[0] gt 0.05) | (v(ph1b)[0] lt vsup - 0.05)
  echo "error: the operating point did not hold"
  quit 1
end

* Hand the fourth clock to the figure script
let period = 81.380208n
let start = 10n
let rise_edge = start + 3 * period
let fall_edge = start + 3.5 * period
let stop = start + 4 * period
echo "vdd $&vsup" > clock_gen_timing.txt
echo "rise_edge $&rise_edge" >> clock_gen_timing.txt
echo "fall_edge $&fall_edge" >> clock_gen_timing.txt
echo "stop $&stop" >> clock_gen_timing.txt
* The phases are linearized on the run's 10 ps step, which moves their crossings by under a
* picosecond.
linearize v(ph1) v(ph1b) v(ph2) v(ph2b) v(clk)
wrdata clock_gen_wave.txt v(ph1) v(ph1b) v(ph2) v(ph2b) v(clk)
.endc
.end
