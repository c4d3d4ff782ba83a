* Delay line under test, its loads and its readings

* Data through a 200 Ohm source
* The pattern is 48 bits of the sequence x^7 + x^6 + 1 from seed 1, one bit a clock, launched at
* the rising clock edge.
vdin dinsrc 0 pwl(
+ 0 0 10.0000n 0 10.5000n {vdd} 91.3802n {vdd}
+ 91.8802n 0 498.2812n 0 498.7812n {vdd} 661.0417n {vdd}
+ 661.5417n 0 986.5625n 0 987.0625n {vdd} 1067.9427n {vdd}
+ 1068.4427n 0 1149.3229n 0 1149.8229n {vdd} 1230.7031n {vdd}
+ 1231.2031n 0 1474.8437n 0 1475.3437n {vdd} 1800.3646n {vdd}
+ 1800.8646n 0 1963.1250n 0 1963.6250n {vdd} 2044.5052n {vdd}
+ 2045.0052n 0 2288.6458n 0 2289.1458n {vdd} 2370.0260n {vdd}
+ 2370.5260n 0 2451.4062n 0 2451.9062n {vdd} 2614.1667n {vdd}
+ 2614.6667n 0 2776.9271n 0 2777.4271n {vdd} 3021.0677n {vdd}
+ 3021.5677n 0 3102.4479n 0 3102.9479n {vdd} 3183.8281n {vdd}
+ 3184.3281n 0 3265.2083n 0 3265.7083n {vdd} 3346.5885n {vdd}
+ 3347.0885n 0 3509.3489n 0 3509.8489n {vdd})
rdin dinsrc din 200

* Delay line
xline din tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ ph1 ph1b ph2 ph2b muted mutedb vdd 0 delay_line

* Switch pair loads
* Every tap drives one gate of the largest switch pair (taps 10 and 11) and 30 fF of wire. The pair's
* common source sits near 0.9 V and its drains at vdd - 0.2 V.
vtail tail 0 0.9
vdrain drain 0 {vdd-0.2}
xsw1 drain tap1 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb1 drain tapb1 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw1 tap1 0 30f
cwb1 tapb1 0 30f
xsw2 drain tap2 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb2 drain tapb2 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw2 tap2 0 30f
cwb2 tapb2 0 30f
xsw3 drain tap3 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb3 drain tapb3 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw3 tap3 0 30f
cwb3 tapb3 0 30f
xsw4 drain tap4 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb4 drain tapb4 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw4 tap4 0 30f
cwb4 tapb4 0 30f
xsw5 drain tap5 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb5 drain tapb5 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw5 tap5 0 30f
cwb5 tapb5 0 30f
xsw6 drain tap6 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb6 drain tapb6 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw6 tap6 0 30f
cwb6 tapb6 0 30f
xsw7 drain tap7 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb7 drain tapb7 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw7 tap7 0 30f
cwb7 tapb7 0 30f
xsw8 drain tap8 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb8 drain tapb8 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw8 tap8 0 30f
cwb8 tapb8 0 30f
xsw9 drain tap9 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb9 drain tapb9 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw9 tap9 0 30f
cwb9 tapb9 0 30f
xsw10 drain tap10 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb10 drain tapb10 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw10 tap10 0 30f
cwb10 tapb10 0 30f
xsw11 drain tap11 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb11 drain tapb11 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw11 tap11 0 30f
cwb11 tapb11 0 30f
xsw12 drain tap12 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb12 drain tapb12 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw12 tap12 0 30f
cwb12 tapb12 0 30f
xsw13 drain tap13 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb13 drain tapb13 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw13 tap13 0 30f
cwb13 tapb13 0 30f
xsw14 drain tap14 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb14 drain tapb14 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw14 tap14 0 30f
cwb14 tapb14 0 30f
xsw15 drain tap15 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb15 drain tapb15 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw15 tap15 0 30f
cwb15 tapb15 0 30f
xsw16 drain tap16 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb16 drain tapb16 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw16 tap16 0 30f
cwb16 tapb16 0 30f
xsw17 drain tap17 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb17 drain tapb17 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw17 tap17 0 30f
cwb17 tapb17 0 30f
xsw18 drain tap18 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb18 drain tapb18 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw18 tap18 0 30f
cwb18 tapb18 0 30f
xsw19 drain tap19 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb19 drain tapb19 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw19 tap19 0 30f
cwb19 tapb19 0 30f
xsw20 drain tap20 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
xswb20 drain tapb20 tail 0 sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
cw20 tap20 0 30f
cwb20 tapb20 0 30f

* Clear the line
* The master nodes float while clk is low and have no operating point of their own, so they are
* held low, as din is at the start.
.ic v(xline.x1.n1)=0
.ic v(xline.x2.n1)=0
.ic v(xline.x3.n1)=0
.ic v(xline.x4.n1)=0
.ic v(xline.x5.n1)=0
.ic v(xline.x6.n1)=0
.ic v(xline.x7.n1)=0
.ic v(xline.x8.n1)=0
.ic v(xline.x9.n1)=0
.ic v(xline.x10.n1)=0
.ic v(xline.x11.n1)=0
.ic v(xline.x12.n1)=0
.ic v(xline.x13.n1)=0
.ic v(xline.x14.n1)=0
.ic v(xline.x15.n1)=0
.ic v(xline.x16.n1)=0
.ic v(xline.x17.n1)=0
.ic v(xline.x18.n1)=0
.ic v(xline.x19.n1)=0
.ic v(xline.x20.n1)=0

* Solver
.option klu

.control
set num_threads=1
save v(vdd) v(clk) v(din) v(ph1) v(ph1b) v(ph2) v(ph2b) v(tap1) v(tapb1) v(tap10) v(tapb10) v(tap20) v(tapb20)
+ v(xline.x10.n1) v(xline.x10.n3)
echo "Running 48 clocks"
tran 1n 3.95u 0 10n

* Check the operating point
* clk and din are low at the start, so the line holds zeros and only phase 2 conducts.
let vsup = v(vdd)[0]
if (v(ph2)[0] lt vsup - 0.05) | (v(ph1)[0] gt 0.05) | (v(tap10)[0] gt 0.05) | (v(tapb10)[0] lt vsup - 0.05)
  echo "error: the operating point did not hold"
  quit 1
end

* Timing
* The period is kept as quoted text for the figure script, because echo prints a number to six
* digits only.
set clock_period = "81.380208e-9"
let period = $clock_period
let start = 10n
let points = length(time)
compose bits values 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1
let nbits = length(bits)
if start + (nbits - 0.25) * period gt time[points - 1]
  echo "error: the run ends before the last reading"
  quit 1
end

* Hand the timing and the pattern to the figure script
* Each tap is read three quarters into its clock, and the stored nodes are read from 10 ns after
* each clock edge, once the phases and the previous stage have settled. The drawn clock generator
* opens ph1 up to 7 ns after the rising edge at ss_cold, and the master inverter's edge that
* follows couples into the held n3.
let first_sample = start + 0.75 * period
let tap1_bits = nbits
let tap20_bits = nbits - 19
let settle = 10n
echo "vdd $&vsup" > delay_line_timing.txt
echo "period $clock_period" >> delay_line_timing.txt
echo "start $&start" >> delay_line_timing.txt
echo "first_sample $&first_sample" >> delay_line_timing.txt
echo "tap1_bits $&tap1_bits" >> delay_line_timing.txt
echo "tap20_bits $&tap20_bits" >> delay_line_timing.txt
echo "settle $&settle" >> delay_line_timing.txt
echo "bits $&nbits" >> delay_line_timing.txt
let j = 0
while j lt nbits
  let bit = bits[j]
  echo "bit$&j $&bit" >> delay_line_timing.txt
  let j = j + 1
end

* Write the waveforms at the simulator's own points
* They are not linearized, because a grid fine enough to keep the crossings of tap 10 in place would
* make the file a hundred times longer.
wrdata delay_line_wave.txt v(clk) v(din) v(tap1) v(tapb1) v(tap20) v(tapb20) v(tap10) v(tapb10)
+ v(xline.x10.n1) v(xline.x10.n3)
.endc
.end
