dac_core and load, static gates, swing at every trim code

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref 25u

* taps, all ones or all zeros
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

* trim code, set by the control block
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
vbit6 bit6 0 0
rtrim6 bit6 trim6 200

* core, loads and the next stage
xdut tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ iref outp outn vdd vss dac_core
xload vdd outp outn vss load
cnextp outp vss 2p
cnextn outn vss 2p

* saved nodes
.save v(vdd) v(outp) v(outn) i(vsupply)

.control
set num_threads=1

* supply level for the logic inputs
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point failed
  quit 1
end
let supply = v(vdd)
set first = $curplot
setplot const
let supply = {$first}.supply
destroy $first

* Go straight to gmin stepping, because the plain Newton attempt fails at nearly every code
* and costs a third of the run.
option noopiter

* swings at every code, all ones and then all zeros
let ones = vector(128)
let zeros = vector(128)
let polarity = 0
while polarity < 2
  let high = supply * (1 - polarity)
  let low = supply * polarity
  alter vones dc = $&high
  alter vzeros dc = $&low
  echo sweeping the codes with taps at $&high V
  let code = 0
  while code < 128

    * set the code
    let level = supply * (floor(code / 1) - 2 * floor(code / 2))
    alter vbit0 dc = $&level
    let level = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vbit1 dc = $&level
    let level = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vbit2 dc = $&level
    let level = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vbit3 dc = $&level
    let level = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vbit4 dc = $&level
    let level = supply * (floor(code / 32) - 2 * floor(code / 64))
    alter vbit5 dc = $&level
    let level = supply * (floor(code / 64) - 2 * floor(code / 128))
    alter vbit6 dc = $&level

    * solve and check that the gate line settled
    op
    strcmp failed $curplot const
    if $failed eq 0
      echo error: operating point failed at code $&code
      quit 1
    end
    set point = $curplot
    setplot const
    let current = 0
    let current = -{$point}.i(vsupply)
    let expected = 25u * (1 + 2550 / (251 + code))
    if abs(current / expected - 1) > 0.05
      echo error: operating point did not hold at code $&code with $&current A of supply current
      quit 1
    end
    if polarity eq 0
      let ones[code] = {$point}.v(outp) - {$point}.v(outn)
    else
      let zeros[code] = {$point}.v(outp) - {$point}.v(outn)
    end
    destroy $point
    let code = code + 1
  end
  let polarity = polarity + 1
end

* check the swings
let swing = ones - zeros
if vecmin(swing) < 0.4 or vecmax(swing) > 1.4
  echo error: swing out of range
  quit 1
end

* hand the readings to the figure script
* Write them with wrdata against a code scale in a plot of their own, because echo keeps only
* six digits, too few for the 0.4% step between adjacent codes.
setplot new
let codes = vector(128)
let all_ones = const.ones
let all_zeros = const.zeros
set wr_singlescale
wrdata trim_sweep_swings.txt all_ones all_zeros
quit 0
.endc

.end
