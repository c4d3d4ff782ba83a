Second channel's output noise, static gates

* The slices' tails are no cell of the configuration, so their schematic is read here.
.include analog/slices.spice

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd iref dc 25u ac 1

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

* second channel's tails, all ones
rslice1 ones slice1 200
rslice2 ones slice2 200
rslice3 ones slice3 200
rslice4 ones slice4 200
rslice5 ones slice5 200
rslice6 ones slice6 200
rslice7 ones slice7 200
rslice8 ones slice8 200
rslice9 ones slice9 200
rslice10 ones slice10 200
rslice11 ones slice11 200
rslice12 ones slice12 200
rslice13 ones slice13 200
rslice14 ones slice14 200
rslice15 ones slice15 200
rslice16 ones slice16 200
rslice17 ones slice17 200
rslice18 ones slice18 200
rslice19 ones slice19 200
rslice20 ones slice20 200
rslice21 ones slice21 200
rslice22 ones slice22 200
rslice23 ones slice23 200
rslice24 ones slice24 200
rslice25 ones slice25 200
rslice26 ones slice26 200
rslice27 ones slice27 200
rslice28 ones slice28 200
rslice29 ones slice29 200
rslice30 ones slice30 200
rslice31 ones slice31 200
rslice32 ones slice32 200
rslice33 ones slice33 200
rslice34 ones slice34 200
rslice35 ones slice35 200
rslice36 ones slice36 200
rslice37 ones slice37 200
rslice38 ones slice38 200
rslice39 ones slice39 200
rslice40 ones slice40 200
rslice41 ones slice41 200
rslice42 ones slice42 200
rslice43 ones slice43 200
rslice44 ones slice44 200
rsliceb1 zeros sliceb1 200
rsliceb2 zeros sliceb2 200
rsliceb3 zeros sliceb3 200
rsliceb4 zeros sliceb4 200
rsliceb5 zeros sliceb5 200
rsliceb6 zeros sliceb6 200
rsliceb7 zeros sliceb7 200
rsliceb8 zeros sliceb8 200
rsliceb9 zeros sliceb9 200
rsliceb10 zeros sliceb10 200
rsliceb11 zeros sliceb11 200
rsliceb12 zeros sliceb12 200
rsliceb13 zeros sliceb13 200
rsliceb14 zeros sliceb14 200
rsliceb15 zeros sliceb15 200
rsliceb16 zeros sliceb16 200
rsliceb17 zeros sliceb17 200
rsliceb18 zeros sliceb18 200
rsliceb19 zeros sliceb19 200
rsliceb20 zeros sliceb20 200
rsliceb21 zeros sliceb21 200
rsliceb22 zeros sliceb22 200
rsliceb23 zeros sliceb23 200
rsliceb24 zeros sliceb24 200
rsliceb25 zeros sliceb25 200
rsliceb26 zeros sliceb26 200
rsliceb27 zeros sliceb27 200
rsliceb28 zeros sliceb28 200
rsliceb29 zeros sliceb29 200
rsliceb30 zeros sliceb30 200
rsliceb31 zeros sliceb31 200
rsliceb32 zeros sliceb32 200
rsliceb33 zeros sliceb33 200
rsliceb34 zeros sliceb34 200
rsliceb35 zeros sliceb35 200
rsliceb36 zeros sliceb36 200
rsliceb37 zeros sliceb37 200
rsliceb38 zeros sliceb38 200
rsliceb39 zeros sliceb39 200
rsliceb40 zeros sliceb40 200
rsliceb41 zeros sliceb41 200
rsliceb42 zeros sliceb42 200
rsliceb43 zeros sliceb43 200
rsliceb44 zeros sliceb44 200
xtails slice1 slice2 slice3 slice4 slice5 slice6 slice7 slice8 slice9 slice10 slice11 slice12 slice13 slice14 slice15 slice16 slice17 slice18 slice19 slice20 slice21 slice22 slice23 slice24 slice25 slice26 slice27 slice28 slice29 slice30 slice31 slice32 slice33 slice34 slice35 slice36 slice37 slice38 slice39 slice40 slice41 slice42 slice43 slice44
+ sliceb1 sliceb2 sliceb3 sliceb4 sliceb5 sliceb6 sliceb7 sliceb8 sliceb9 sliceb10 sliceb11 sliceb12 sliceb13 sliceb14 sliceb15 sliceb16 sliceb17 sliceb18 sliceb19 sliceb20 sliceb21 sliceb22 sliceb23 sliceb24 sliceb25 sliceb26 sliceb27 sliceb28 sliceb29 sliceb30 sliceb31 sliceb32 sliceb33 sliceb34 sliceb35 sliceb36 sliceb37 sliceb38 sliceb39 sliceb40 sliceb41 sliceb42 sliceb43 sliceb44
+ iref outp2 outn2 vss slice_tails
xload vdd outp outn outp2 outn2 vss stereo_load
cnextp outp vss 2p
cnextn outn vss 2p
cnextp2 outp2 vss 2p
cnextn2 outn2 vss 2p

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

* check that the gate line settled and the second channel plays all ones
let current = 0
let current = -i(vsupply)
let expected = 25u * (1 + 2 * 2550 / (251 + 64))
let swing = 0
let swing = v(outp2) - v(outn2)
echo supply current of $&current A
echo swing of $&swing V
if abs(current / expected - 1) > 0.05 or swing < 0.3 or swing > 0.5
  echo error: operating point did not hold
  quit 1
end

* integrate the output noise over the audio band
set quiet = $curplot
noise v(outp2, outn2) iref dec 20 20 20k 1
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
* The shares keep the devices' own names, so the figure script finds the loads' devices in the
* schematic and in a drawn netlist alike.
echo "total $&vn" > noise_totals.txt
print all > noise_contributions.txt

* hand the density to the plots
* Read it from noise1, because the analysis leaves the plot of the totals current.
wrdata noise_density.txt noise1.onoise_spectrum
quit 0
.endc

.end
