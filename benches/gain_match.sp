Both channels, static taps, full-scale swings

* The slices' tails are no cell of the configuration, so their schematic is read here. These
* benches keep simulating it after the slices are drawn, until slice_tails has a netlist of its own.
.include analog/slices.spice
.include benches/include/stereo_static.sp

* The slices' tails return to vss here with no offset from the core's source rails. The
* computed offset belongs at their sources, but it comes with the redrawn source return of the
* core, which is not built yet, so this figure holds the match of the devices and loads alone.

* saved nodes
.save v(vdd) v(outp) v(outn) v(outp2) v(outn2) i(vsupply)

.control
set num_threads=1

* operating point at all ones, code 64
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point at all ones failed
  quit 1
end
set previous = $curplot

* check that the gate line settled
let current = 0
let current = -i(vsupply)
let expected = 2 * 25u * 2550 / (251 + 64)
echo supply current of $&current A
if abs(current / expected - 1) > 0.05
  echo error: operating point at all ones did not hold
  quit 1
end

* hand the all-ones readings to the figure script
let reading = v(outp) - v(outn)
echo "ones1 $&reading" > gain_match.txt
let reading = v(outp2) - v(outn2)
echo "ones2 $&reading" >> gain_match.txt
let high = v(vdd)
set high = "$&high"

* switch both channels to all zeros
alter vones dc = 0
alter vzeros dc = $high
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44
  alter vslice$k dc = 0
  alter vsliceb$k dc = $high
end
op
strcmp failed $curplot $previous
if $failed eq 0
  echo error: operating point at all zeros failed
  quit 1
end
let current = 0
let current = -i(vsupply)
let expected = 2 * 25u * 2550 / (251 + 64)
echo supply current of $&current A
if abs(current / expected - 1) > 0.05
  echo error: operating point at all zeros did not hold
  quit 1
end

* hand the all-zeros readings to the figure script
let reading = v(outp) - v(outn)
echo "zeros1 $&reading" >> gain_match.txt
let reading = v(outp2) - v(outn2)
echo "zeros2 $&reading" >> gain_match.txt
quit 0
.endc

.end
