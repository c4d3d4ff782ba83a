* FIR-DAC carrier residue at half duty
.include benches/include/firdac.sp

* timing
.param period = 81.380208n
.param edge = 0.5n
.param first_rise = 10n
.param start = {first_rise + 1n}
.param window = {start + 21 * period}
.csparam period = {period}
.csparam window = {window}

* 4/8 duty from a frame boundary, 21 clocks of flush and one frame
* The line is full after 20 clocks. On one run (mismatch seed 7 at tt, drawn blocks) one frame
* read from clock 21 gave -54.707 dBFS, from clock 24 -54.706 dBFS, from clock 20 -54.718 dBFS
* and from clock 19 -49.4 dBFS, and two frames read from clock 32 -54.706 dBFS.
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
