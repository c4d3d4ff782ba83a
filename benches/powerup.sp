dac_core and load, static gates, power-up settling of the full scale

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* reference, off at the operating point, on from 1 us with a 10 ns edge
.param edge_time = 1u
.param edge = 10n
.csparam edge_time = {edge_time}
.csparam supply = {vdd}
iref vdd iref dc 0 pwl(0 0 {edge_time} 0 {edge_time + edge} 25u)

* all ones
vones ones 0 {vdd}
vzeros zeros 0 0
rtap1 ones tap1 200
rtap2 ones tap2 200
rtap3 ones tap3 200
rtap4 ones tap4 200
rtap5 ones tap5 200
rtap6 ones tap6 200
rtap7 ones tap7 200
rtap8 ones tap8 200
rtap9 ones tap9 200
rtap10 ones tap10 200
rtap11 ones tap11 200
rtap12 ones tap12 200
rtap13 ones tap13 200
rtap14 ones tap14 200
rtap15 ones tap15 200
rtap16 ones tap16 200
rtap17 ones tap17 200
rtap18 ones tap18 200
rtap19 ones tap19 200
rtap20 ones tap20 200
rtapb1 zeros tapb1 200
rtapb2 zeros tapb2 200
rtapb3 zeros tapb3 200
rtapb4 zeros tapb4 200
rtapb5 zeros tapb5 200
rtapb6 zeros tapb6 200
rtapb7 zeros tapb7 200
rtapb8 zeros tapb8 200
rtapb9 zeros tapb9 200
rtapb10 zeros tapb10 200
rtapb11 zeros tapb11 200
rtapb12 zeros tapb12 200
rtapb13 zeros tapb13 200
rtapb14 zeros tapb14 200
rtapb15 zeros tapb15 200
rtapb16 zeros tapb16 200
rtapb17 zeros tapb17 200
rtapb18 zeros tapb18 200
rtapb19 zeros tapb19 200
rtapb20 zeros tapb20 200

* code 64
vbit0 bit0 0 0
rtrim0 bit0 trim0 200
vbit1 bit1 0 0
rtrim1 bit1 trim1 200
vbit2 bit2 0 0
rtrim2 bit2 trim2 200
vbit3 bit3 0 0
rtrim3 bit3 trim3 200
vbit4 bit4 0 0
rtrim4 bit4 trim4 200
vbit5 bit5 0 0
rtrim5 bit5 trim5 200
vbit6 bit6 0 {vdd}
rtrim6 bit6 trim6 200

* core, loads and the next stage
xdut tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ iref outp outn vdd vss dac_core
xload vdd outp outn vss load
cnextp outp vss 2p
cnextn outn vss 2p

* Integrate with Gear's method, because the trapezoidal rule at these long steps put a false
* overshoot and slow tail on the swing and lengthened the settling time by a sixth.
.option method=gear

* saved nodes
.save v(iref) v(outp) v(outn) i(vsupply)

.control
set num_threads=1

* operating point with the reference off
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point with the reference off failed
  quit 1
end

* check that the mirror is off
let off_gate = 0
let off_gate = v(iref)
let off_outp = 0
let off_outp = v(outp)
let off_outn = 0
let off_outn = v(outn)
let off_swing = off_outp - off_outn
let off_current = 0
let off_current = -i(vsupply)
echo gate line off at $&off_gate V
echo swing off of $&off_swing V
echo supply current off of $&off_current A
if off_gate > 0.3 or off_outn < supply - 1m or abs(off_swing) > 1m or abs(off_current) > 1u
  echo error: operating point with the reference off did not hold
  quit 1
end
set off_gate = "$&off_gate"
set off_outp = "$&off_outp"
set off_outn = "$&off_outn"
set off_plot = $curplot

* Take long steps, because every input but the reference is static.
tran 50n 200u 0 250n
strcmp failed $curplot $off_plot
if $failed eq 0
  echo error: transient failed
  quit 1
end

* check that the transient started from the operating point
let start_gate = v(iref)[0]
let start_outp = v(outp)[0]
let start_outn = v(outn)[0]
if abs(start_gate - $off_gate) > 1m or abs(start_outp - $off_outp) > 1m or abs(start_outn - $off_outn) > 1m
  echo error: the transient did not start from the operating point
  quit 1
end

* hand the waveform to the figure script
linearize v(outp) v(outn)
let swing = v(outp) - v(outn)
wrdata powerup_wave.txt swing
set wave_plot = $curplot

* operating point with the reference on
alter iref dc = 25u
op
strcmp failed $curplot $wave_plot
if $failed eq 0
  echo error: operating point with the reference on failed
  quit 1
end

* check that the gate line settled
let current = 0
let current = -i(vsupply)
let expected = 25u * (1 + 2550 / (251 + 64))
let gate = 0
let gate = v(iref)
let final = 0
let final = v(outp) - v(outn)
echo gate line on at $&gate V
echo final swing of $&final V
echo supply current on of $&current A
if abs(current / expected - 1) > 0.05 or gate < 0.4 or gate > 1.3 or final < 0.3 or final > 0.5
  echo error: operating point with the reference on did not hold
  quit 1
end

* hand the readings to the figure script
echo "final $&final" > powerup_readings.txt
echo "edge $&edge_time" >> powerup_readings.txt
quit 0
.endc

.end
