* Clock generator on the delay line
.include analog/delay_line.spice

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

xgen clk ph1 ph1b ph2 ph2b vdd 0 clock_gen
xline din tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10
+ tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ ph1 ph1b ph2 ph2b vdd 0 delay_line

* Start in phase 2
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0

* Resolve the phase edges
* The default step control misplaces the 0.3 V crossings by up to 0.15 ns at ff_hot, so the
* truncation error tolerance is tightened.
.option trtol=1

.control
set num_threads=1
save v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b)
echo "Running four clocks"
tran 10p 340n 0 1n

* Check the operating point
* clk is low at the start, so only the phase 2 gates may conduct.
let vsup = v(vdd)[0]
if (v(ph2)[0] lt vsup - 0.05) | (v(ph2b)[0] gt 0.05) | (v(ph1)[0] gt 0.05) | (v(ph1b)[0] lt vsup - 0.05)
  echo "error: the operating point did not hold"
  quit 1
end

* Timing
let period = 81.380208n
let start = 10n

* Conduction thresholds
* A gate conducts while its nfet gate is above 0.3 V or its pfet gate is below vdd - 0.3 V.
let lo = 0.3
let hi = vsup - 0.3

* Rising edge of the fourth clock
let tedge = start + 3 * period
let t2n = -1
let t2p = -1
let t1n = -1
let t1p = -1
meas tran t2n when v(ph2)=$&lo fall=1 td=$&tedge >> measures.txt
meas tran t2p when v(ph2b)=$&hi rise=1 td=$&tedge >> measures.txt
meas tran t1n when v(ph1)=$&lo rise=1 td=$&tedge >> measures.txt
meas tran t1p when v(ph1b)=$&hi fall=1 td=$&tedge >> measures.txt
if (t2n lt 0) | (t2p lt 0) | (t1n lt 0) | (t1p lt 0)
  echo "error: a phase edge after the rising clock edge was not found"
  quit 1
end
let stop2 = t2n
if t2p gt t2n
  let stop2 = t2p
end
let start1 = t1n
if t1p lt t1n
  let start1 = t1p
end
let rise_gap = (start1 - stop2) * 1e9
echo "Rising edge: phase 2 off at $&stop2 s, phase 1 on at $&start1 s"

* Falling edge of the fourth clock
let tedge = start + 3.5 * period
let t1n = -1
let t1p = -1
let t2n = -1
let t2p = -1
meas tran t1n when v(ph1)=$&lo fall=1 td=$&tedge >> measures.txt
meas tran t1p when v(ph1b)=$&hi rise=1 td=$&tedge >> measures.txt
meas tran t2n when v(ph2)=$&lo rise=1 td=$&tedge >> measures.txt
meas tran t2p when v(ph2b)=$&hi fall=1 td=$&tedge >> measures.txt
if (t2n lt 0) | (t2p lt 0) | (t1n lt 0) | (t1p lt 0)
  echo "error: a phase edge after the falling clock edge was not found"
  quit 1
end
let stop1 = t1n
if t1p gt t1n
  let stop1 = t1p
end
let start2 = t2n
if t2p lt t2n
  let start2 = t2p
end
let fall_gap = (start2 - stop1) * 1e9
echo "Falling edge: phase 1 off at $&stop1 s, phase 2 on at $&start2 s"

* Report both edges
echo "gap_ns = $&rise_gap"
echo "gap_ns = $&fall_gap"
.endc
.end
