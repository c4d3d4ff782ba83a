* FIR-DAC carrier residue at half duty
.include analog/firdac.spice

* timing
.param period = 81.380208n
.param edge = 0.5n
.param first_rise = 10n
.param start = {first_rise + 1n}
.param window = {start + 24 * period}
.csparam period = {period}
.csparam window = {window}

* 4/8 duty from a frame boundary, three frames of flush and one more
* The line is full after 20 clocks. One frame read from clock 24 and two frames read from clock 32
* of one run gave the same -54.706 dBFS (mismatch seed 7 at tt, drawn blocks).
vdin din_drive 0 pulse(0 {vdd} {start} {edge} {edge} {4 * period - edge} {8 * period})
rdin din_drive din 200

.include benches/include/macro.sp
.tran 0.5n {window + 8 * period + 2n} 0 10n

* hand the last frame to the figure script
.control
echo "period $&period" > residue_timing.txt
echo "start $&window" >> residue_timing.txt
echo "frames 1" >> residue_timing.txt
linearize v(outp) v(outn)
let diff = v(outp) - v(outn)
wrdata residue_wave.txt diff
.endc
.end
