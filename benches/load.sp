load alone, 100 uA from each output, against the design's load

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* loads, each output sinking 100 uA
xload vdd outp outn vss load
isinkp outp vss 100u
isinkn outn vss 100u

* design's load at the same corner
* One kit resistor at the schematic's length carries the same current, so the drawn
* loads are read against it to a fraction of an ohm at every corner.
xdesign vdd design vss sky130_fd_pr__res_high_po_2p85 l=16.07
isinkd design vss 100u

* saved nodes
.save v(vdd) v(outp) v(outn) v(design)

.control
set num_threads=1

* operating point
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point failed
  quit 1
end

* check that every load carries its current
let current = 100u
let design_drop = 0
let design_drop = v(vdd) - v(design)
let outp_drop = v(vdd) - v(outp)
let outn_drop = v(vdd) - v(outn)
echo drops of $&outp_drop V and $&outn_drop V, design $&design_drop V
if design_drop < 0.1 or design_drop > 0.4 or outp_drop < 0.1 or outp_drop > 0.4 or outn_drop < 0.1 or outn_drop > 0.4
  echo error: operating point did not hold
  quit 1
end

* hand the readings to the figure script
* The loads' excess over the design is written as a difference, which keeps its
* digits where the drops themselves print with six.
let outp_excess = v(design) - v(outp)
let outn_excess = v(design) - v(outn)
echo "current $&current" > load_readings.txt
echo "design_drop $&design_drop" >> load_readings.txt
echo "outp_excess $&outp_excess" >> load_readings.txt
echo "outn_excess $&outn_excess" >> load_readings.txt
quit 0
.endc

.end
