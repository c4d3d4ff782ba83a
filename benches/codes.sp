* FIR-DAC settled duty codes
.include analog/firdac.spice

* timing
.param period = 81.380208n
.param edge = 0.5n
.param first_rise = 10n
.param clocks = 32
.param start = {first_rise + 1n}
.csparam period = {period}
.csparam start = {start}
.csparam clocks = {clocks}

* codes 0/8 to 8/8, each four frames from a frame boundary
vcode1 d1 0 pulse(0 {vdd} {start + 1 * clocks * period} {edge} {edge} {1 * period - edge} {8 * period} 4)
vcode2 d2 d1 pulse(0 {vdd} {start + 2 * clocks * period} {edge} {edge} {2 * period - edge} {8 * period} 4)
vcode3 d3 d2 pulse(0 {vdd} {start + 3 * clocks * period} {edge} {edge} {3 * period - edge} {8 * period} 4)
vcode4 d4 d3 pulse(0 {vdd} {start + 4 * clocks * period} {edge} {edge} {4 * period - edge} {8 * period} 4)
vcode5 d5 d4 pulse(0 {vdd} {start + 5 * clocks * period} {edge} {edge} {5 * period - edge} {8 * period} 4)
vcode6 d6 d5 pulse(0 {vdd} {start + 6 * clocks * period} {edge} {edge} {6 * period - edge} {8 * period} 4)
vcode7 d7 d6 pulse(0 {vdd} {start + 7 * clocks * period} {edge} {edge} {7 * period - edge} {8 * period} 4)
vcode8 din_drive d7 pulse(0 {vdd} {start + 8 * clocks * period} {edge} {edge} {2 * clocks * period} {4 * clocks * period} 1)
rdin din_drive din 200

.include benches/include/macro.sp
.tran 0.5n {start + 9 * clocks * period + 2n} 0 10n

* hand the output and the supply current to the figure script
.control
echo "period $&period" > codes_timing.txt
echo "start $&start" >> codes_timing.txt
echo "clocks_per_code $&clocks" >> codes_timing.txt
echo "iref 25e-6" >> codes_timing.txt
linearize v(outp) v(outn) i(vdd)
let diff = v(outp) - v(outn)
let supply = -i(vdd)
wrdata codes_wave.txt diff supply
.endc
.end
