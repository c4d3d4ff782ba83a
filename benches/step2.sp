* Second channel step response

* timing
.param period = 81.380208n
.param edge = 0.5n
.param first_rise = 10n
.param zeros = 48
.param launch = {first_rise + zeros * period + 1n}
.param first_sample = {first_rise + zeros * period + period / 2 + edge / 2 - 2n}
.param samples = 48
.csparam period = {period}
.csparam first_sample = {first_sample}
.csparam samples = {samples}
.csparam zeros = {zeros}

* zeros, then ones from a rising edge
* The operating point leaves the undriven master nodes where leakage holds them, which reads as
* all ones at ss_cold, all zeros at ff_hot and partly between at tt, so the zeros flush all 44
* stages first.
vdin din2_drive 0 pwl(0 0 {launch} 0 {launch + edge} {vdd})
rdin din2_drive din2 200

.include benches/include/channel2.sp
.include benches/include/channel2_dut.sp
.tran 0.5n {first_sample + samples * period} 0 10n

* hand the settled samples to the figure script
.control
echo "period $&period" > step_timing.txt
echo "first_sample $&first_sample" >> step_timing.txt
echo "samples $&samples" >> step_timing.txt
echo "zeros $&zeros" >> step_timing.txt
linearize v(outp2) v(outn2)
let diff = v(outp2) - v(outn2)
wrdata step_wave.txt diff
.endc
.end
