dac_core alone, all ones, code 64, current into outn and the MSB gate switch

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 25u

* every tap high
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
rtrim0 zeros trim0 200
rtrim1 zeros trim1 200
rtrim2 zeros trim2 200
rtrim3 zeros trim3 200
rtrim4 zeros trim4 200
rtrim5 zeros trim5 200
rtrim6 ones trim6 200

* core with its outputs held where the loads put them
xdut tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ iref outp outn vdd vss dac_core
voutp outp 0 1.4
voutn outn 0 1.4

* test current into the MSB unit's gate
itest vss xdut.gate6 0

* saved nodes
.save i(voutn) i(voutp) v(iref) v(xdut.gate6)
.save v(xdut.drain1) v(xdut.drain2) v(xdut.drain3) v(xdut.drain4) v(xdut.drain5) v(xdut.drain6) v(xdut.drain7) v(xdut.drain8) v(xdut.drain9) v(xdut.drain10) v(xdut.drain11) v(xdut.drain12) v(xdut.drain13) v(xdut.drain14) v(xdut.drain15) v(xdut.drain16) v(xdut.drain17) v(xdut.drain18) v(xdut.drain19) v(xdut.drain20)

.control
set num_threads=1

* operating point
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point failed
  quit 1
end

* all-ones current
let outn_ua = 0
let outn_ua = -i(voutn) * 1e6
let outp_ua = -i(voutp) * 1e6
echo outp current $&outp_ua uA
if outp_ua > 1
  echo error: current leaks into outp with every tap high
  quit 1
end
print outn_ua

* read the tail drains
let drains = vector(20)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let drains[$k - 1] = v(xdut.drain$k)
end
if vecmin(drains) <= 0
  echo error: tail drains not read
  quit 1
end
let offset = v(xdut.gate6) - v(iref)

* MSB gate switch from 1 uA of test current
let test_current = 1u
set quiet = $curplot
alter itest dc = $&test_current
op
strcmp failed $curplot $quiet
if $failed eq 0
  echo error: perturbed operating point failed
  quit 1
end
set perturbed = $curplot
setplot $quiet
let perturbed_offset = 0
let perturbed_offset = {$perturbed}.v(xdut.gate6) - {$perturbed}.v(iref)

* hand the readings to the figure script
echo "test_current $&test_current" > trim_switch_readings.txt
echo "offset $&offset" >> trim_switch_readings.txt
echo "perturbed_offset $&perturbed_offset" >> trim_switch_readings.txt
echo "outn 1.4" >> trim_switch_readings.txt
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let drain = drains[$k - 1]
  echo "drain$k $&drain" >> trim_switch_readings.txt
end
quit 0
.endc

.end
