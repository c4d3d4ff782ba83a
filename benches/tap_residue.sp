Both channels, static taps, current of each slice tail

* The slices' tails are no cell of the configuration, so their schematic is read here. These
* benches keep simulating it after the slices are drawn, until slice_tails has a netlist of its own.
.include analog/slices.spice
.include benches/include/stereo_static.sp

* saved nodes
.save v(vdd) v(outp2) v(outn2) i(vsupply) i(vsense)

.control
set num_threads=1

* Go straight to gmin stepping, as the trim sweep does. On the drawn core at tt it gave the same
* currents to every printed digit in 29 s of CPU instead of 43 s.
option noopiter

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
let reading = v(outp2) - v(outn2)
echo "ones $&reading" > tap_residue.txt
let high = v(vdd)
set high = "$&high"

* second channel at all zeros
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
set previous = $curplot
let reading = v(outp2) - v(outn2)
echo "zeros $&reading" >> tap_residue.txt
let reading = 0
let reading = i(vsense)
echo "leakage $&reading" >> tap_residue.txt

* each tap alone, its current read in outn2
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44
  alter vslice$k dc = $high
  alter vsliceb$k dc = 0
  op
  strcmp failed $curplot $previous
  if $failed eq 0
    echo error: operating point with tap $k alone failed
    quit 1
  end
  set previous = $curplot
  let current = 0
  let current = -i(vsupply)
  let expected = 2 * 25u * 2550 / (251 + 64)
  if abs(current / expected - 1) > 0.05
    echo error: operating point with tap $k alone did not hold
    quit 1
  end
  let reading = 0
  let reading = i(vsense)
  echo "current$k $&reading" >> tap_residue.txt
  alter vslice$k dc = 0
  alter vsliceb$k dc = $high
end
quit 0
.endc

.end
