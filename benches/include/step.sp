* Step into the whole macro

* timing
.param period = 81.380208n
.param edge = 0.5n
.param first_rise = 10n
.param zeros = 24
.param launch = {first_rise + zeros * period + 1n}
.param first_sample = {first_rise + zeros * period + period / 2 + edge / 2 - 2n}
.param samples = 25
.csparam period = {period}
.csparam first_sample = {first_sample}
.csparam samples = {samples}

* zeros, then ones from a rising edge
vdin din_drive 0 pwl(0 0 {launch} 0 {launch + edge} {vdd})
rdin din_drive din 200

* mute held low through 200 Ohm
vmute mute_drive 0 0
rmute mute_drive mute 200

.include benches/include/macro.sp
.tran 0.5n {first_sample + samples * period} 0 10n

* hand the settled samples to the figure script
.control
echo "period $&period" > step_timing.txt
echo "first_sample $&first_sample" >> step_timing.txt
echo "samples $&samples" >> step_timing.txt
linearize v(outp) v(outn)
let diff = v(outp) - v(outn)
wrdata step_wave.txt diff
.endc
