dac_core and load, static mid-scale pattern, output noise

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref dc 25u ac 1

* taps 1 to 10 high, taps 11 to 20 low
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
rtap11 zeros tap11 200
rtap12 zeros tap12 200
rtap13 zeros tap13 200
rtap14 zeros tap14 200
rtap15 zeros tap15 200
rtap16 zeros tap16 200
rtap17 zeros tap17 200
rtap18 zeros tap18 200
rtap19 zeros tap19 200
rtap20 zeros tap20 200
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
rtapb11 ones tapb11 200
rtapb12 ones tapb12 200
rtapb13 ones tapb13 200
rtapb14 ones tapb14 200
rtapb15 ones tapb15 200
rtapb16 ones tapb16 200
rtapb17 ones tapb17 200
rtapb18 ones tapb18 200
rtapb19 ones tapb19 200
rtapb20 ones tapb20 200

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

* Save every node here, because a .save line leaves the noise analysis with no data.

.control
set num_threads=1

* operating point at code 64
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point failed
  quit 1
end

* check that the gate line settled and the output sits at zero
* A tap on the wrong side moves at least 3 coefficient units, 4.7 mV, so 2 mV catches any
* wrong pattern and leaves room for the extracted core.
let current = 0
let current = -i(vsupply)
let expected = 25u * (1 + 2550 / (251 + 64))
let swing = 0
let swing = v(outp) - v(outn)
echo supply current of $&current A
echo swing of $&swing V
if abs(current / expected - 1) > 0.05 or abs(swing) > 2m
  echo error: operating point did not hold
  quit 1
end

* integrate the output noise over the audio band
set quiet = $curplot
noise v(outp, outn) iref dec 20 20 20k 1
strcmp failed $curplot $quiet
if $failed eq 0
  echo error: noise analysis failed
  quit 1
end
let vn = 0
let vn = onoise_total
if vn <= 0 or vn > 1m
  echo error: integrated noise out of range
  quit 1
end

* hand the noise and every device's share of it to the figure script
echo "total $&vn" > noise_totals.txt
print all > noise_contributions.txt
quit 0
.endc

.end
