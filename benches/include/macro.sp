* Whole-macro fixture

* Use the sparse KLU solver, which cut the step bench's CPU time by a quarter. The noise bench
* keeps the default solver, because KLU breaks .noise.
.option klu

* supplies and reference
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref iref 25u

* clock through 200 Ohm
vclk clk_drive 0 pulse(0 {vdd} {first_rise} {edge} {edge} {period / 2 - edge} {period})
rclk clk_drive clk 200

* trim code 64 through 200 Ohm
vhigh high 0 {vdd}
rtrim0 0 trim0 200
rtrim1 0 trim1 200
rtrim2 0 trim2 200
rtrim3 0 trim3 200
rtrim4 0 trim4 200
rtrim5 0 trim5 200
rtrim6 high trim6 200

* macro and next stage
* Each deck drives mute itself, because the residue deck starts muted.
xdut clk din mute trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd 0 firdac
coutp outp 0 2p
coutn outn 0 2p

* Guess the phase lines, because the cross-coupled clock gates need thousands of gmin steps
* without it.
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0

.control
set num_threads=1
save v(outp) v(outn) v(iref) i(vdd)

* solve the operating point, then the transient from it
op
let bias = v(iref)
set bias_op = "$&bias"
run

* stop when the transient did not start from it
let bias_start = v(iref)[0]
let bias_end = v(iref)[length(v(iref)) - 1]
if abs(bias_start - $bias_op) > 1m
  echo "error: the transient did not start from the operating point"
  quit 1
end
if abs(bias_end - $bias_op) > 1m
  echo "error: the reference gate moved during the run"
  quit 1
end
.endc
