dac_core alone, all ones, code 64, current into outn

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

* saved nodes
.save i(voutn) i(voutp)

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
quit 0
.endc

.end
