Both channels, static taps, tail drains at all ones

* The slices' tails are no cell of the configuration, so their schematic is read here. These
* benches keep simulating it after the slices are drawn, until slice_tails has a netlist of its own.
.include analog/slices.spice
.include benches/include/stereo_static.sp

* saved nodes
.save v(iref) v(outp) v(outn) v(outp2) v(outn2) i(vsupply)
.save v(xcore.drain1) v(xcore.drain2) v(xcore.drain3) v(xcore.drain4) v(xcore.drain5) v(xcore.drain6) v(xcore.drain7) v(xcore.drain8) v(xcore.drain9) v(xcore.drain10) v(xcore.drain11) v(xcore.drain12) v(xcore.drain13) v(xcore.drain14) v(xcore.drain15) v(xcore.drain16) v(xcore.drain17) v(xcore.drain18) v(xcore.drain19) v(xcore.drain20)
.save v(xtails.drain1) v(xtails.drain2) v(xtails.drain3) v(xtails.drain4) v(xtails.drain5) v(xtails.drain6) v(xtails.drain7) v(xtails.drain8) v(xtails.drain9) v(xtails.drain10) v(xtails.drain11) v(xtails.drain12) v(xtails.drain13) v(xtails.drain14) v(xtails.drain15) v(xtails.drain16) v(xtails.drain17) v(xtails.drain18) v(xtails.drain19) v(xtails.drain20) v(xtails.drain21) v(xtails.drain22) v(xtails.drain23) v(xtails.drain24) v(xtails.drain25) v(xtails.drain26) v(xtails.drain27) v(xtails.drain28) v(xtails.drain29) v(xtails.drain30) v(xtails.drain31) v(xtails.drain32) v(xtails.drain33) v(xtails.drain34) v(xtails.drain35) v(xtails.drain36) v(xtails.drain37) v(xtails.drain38) v(xtails.drain39) v(xtails.drain40) v(xtails.drain41) v(xtails.drain42) v(xtails.drain43) v(xtails.drain44)

.control
set num_threads=1

* operating point at all ones, code 64
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point failed
  quit 1
end

* check that the gate line settled and both channels swing
let current = 0
let current = -i(vsupply)
let expected = 2 * 25u * 2550 / (251 + 64)
let swing = 0
let swing = v(outp) - v(outn)
let swing2 = 0
let swing2 = v(outp2) - v(outn2)
echo supply current of $&current A
echo outputs of $&swing V and $&swing2 V
if abs(current / expected - 1) > 0.05 or swing < 0.3 or swing > 0.5 or swing2 < 0.3 or swing2 > 0.5
  echo error: operating point did not hold
  quit 1
end

* hand the tail drains to the figure script
echo "current $&current" > tail_drains.txt
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let drain = 0
  let drain = v(xcore.drain$k)
  echo "core$k $&drain" >> tail_drains.txt
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44
  let drain = 0
  let drain = v(xtails.drain$k)
  echo "slice$k $&drain" >> tail_drains.txt
end
quit 0
.endc

.end
