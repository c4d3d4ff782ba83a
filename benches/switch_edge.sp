Switch headroom edge, dac_core with a forced output

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 25u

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

* core with outn forced, and the loads on outp
xdut tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ iref outp outn vdd vss dac_core
xload vdd outp spare vss load
cnextp outp vss 2p
vforce outn 0 {vdd}

.control
set num_threads=1
option noopiter

* operating point with outn at the supply
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point failed
  quit 1
end
let top = v(vdd)
let current = -i(vforce)
let expected = 25u * 2550 / (251 + 64)
echo current into outn of $&current A
if abs(current / expected - 1) > 0.05
  echo error: operating point did not hold
  quit 1
end
set first = $curplot
setplot const
let top = {$first}.top
destroy $first

* sweep outn down
dc vforce $&top 0.4 -0.005
let switch_vds = v(outn) - v(xdut.drain1)
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let vds = v(outn) - v(xdut.drain$k)
  let switch_vds = (switch_vds lt vds) * switch_vds + (switch_vds ge vds) * vds
end
let current = -i(vforce)

* hand the readings to the figure script
wrdata switch_edge_sweep.txt current switch_vds
quit 0
.endc

.end
