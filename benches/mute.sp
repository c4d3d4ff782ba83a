* FIR-DAC mute release and entry
.include benches/include/firdac.sp

* Keep the default solver for the operating points. With KLU the operating point of the drawn
* blocks with the reference stopped failed every homotopy and fell back to a transient op, which
* left the clock generator's loops part-way.

* timing
.param period = 81.380208n
.param edge = 0.5n
.param release = 40n
.param first_rise = 60n
.param entry = {first_rise + 39.5 * period + 10n}
.param stop = {first_rise + 39.75 * period}
.param end = {stop + 1u}
.func launch(k) {first_rise + k * period + 1n}
.csparam release = {release}
.csparam entry = {entry}
.csparam stop = {stop}
.csparam end = {end}

* supplies and reference
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref iref 25u

* clock through 200 Ohm, stopped low after the entry
vfree free 0 pulse(0 {vdd} {first_rise} {edge} {edge} {period / 2 - edge} {period})
bgate clk_drive 0 v = v(free) * u({stop} - time)
rclk clk_drive clk 200

* rest of the held frame, four whole frames, then the first two ones of the next
* The line is held in the state of 50% frames after their second one, so the stream resumes
* with two ones and four zeros and stops again at the same place.
vdin din_drive 0 pwl(0 {vdd}
+ {launch(2)} {vdd} {launch(2) + edge} 0 {launch(6)} 0 {launch(6) + edge} {vdd}
+ {launch(10)} {vdd} {launch(10) + edge} 0 {launch(14)} 0 {launch(14) + edge} {vdd}
+ {launch(18)} {vdd} {launch(18) + edge} 0 {launch(22)} 0 {launch(22) + edge} {vdd}
+ {launch(26)} {vdd} {launch(26) + edge} 0 {launch(30)} 0 {launch(30) + edge} {vdd}
+ {launch(34)} {vdd} {launch(34) + edge} 0 {launch(38)} 0 {launch(38) + edge} {vdd})
rdin din_drive din 200

* mute, released and taken again while clk is low
vmute mute_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0 {entry} 0 {entry + edge} {vdd})
rmute mute_drive mute 200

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
xdut clk din mute trim0 trim1 trim2 trim3 trim4 trim5 trim6 iref outp outn vdd 0 firdac
coutp outp 0 2p
coutn outn 0 2p

.tran 0.5n {end} 0 10n

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(iref) i(vdd) i(vref) v(xdut.ph1) v(xdut.ph2)

* muted operating point
op
strcmp failed $curplot const
if $failed eq 0
  echo error: muted operating point failed
  quit 1
end
let idd = -i(vdd) - i(vref)
let offset = v(outp) - v(outn)
let bias = v(iref)
echo muted supply current of $&idd A, output $&offset V
if v(xdut.ph1) > 0.05 or v(xdut.ph2) < v(vdd) - 0.05 or abs(offset) > 0.02
  echo error: the line did not take the muted state
  quit 1
end
set muted = $curplot
setplot const
let idd = {$muted}.idd
let bias = {$muted}.bias

* muted operating point with the reference stopped
alter iref dc = 0
op
strcmp failed $curplot const
if $failed eq 0
  echo error: operating point without the reference failed
  quit 1
end
let leak = -i(vdd) - i(vref)
echo leakage current of $&leak A
set stopped = $curplot
setplot const
let leak = {$stopped}.leak
alter iref dc = 25u

* release, play and mute again from the muted operating point
* Switch to KLU only for the transient, whose own operating point has the reference on. It gives
* the same figures and takes a third less time than the default solver.
option klu
run
let bias_start = v(iref)[0]
let bias_end = v(iref)[length(v(iref)) - 1]
if abs(bias_start - const.bias) > 1m or abs(bias_end - const.bias) > 1m
  echo "error: the transient did not start from the muted operating point, or its reference moved"
  quit 1
end

* hand the timing, the currents and the output to the figure script
* The period is kept as quoted text, because echo prints a number to six digits only.
set clock_period = "81.380208e-9"
let idd = const.idd
let leak = const.leak
echo "period $clock_period" > mute_timing.txt
echo "release $&release" >> mute_timing.txt
echo "entry $&entry" >> mute_timing.txt
echo "stop $&stop" >> mute_timing.txt
echo "end $&end" >> mute_timing.txt
echo "idd $&idd" >> mute_timing.txt
echo "leak $&leak" >> mute_timing.txt
linearize v(outp) v(outn)
let diff = v(outp) - v(outn)
wrdata mute_wave.txt diff
.endc
.end
