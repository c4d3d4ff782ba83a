* FIR-DAC carrier residue at half duty
.include analog/firdac.spice

* timing
.param period = 81.380208n
.param edge = 0.5n
.param first_rise = 10n
.param start = {first_rise + 1n}
.param window = {start + 32 * period}
.csparam period = {period}
.csparam window = {window}

* 4/8 duty from a frame boundary, three frames of flush and three more
vdin din_drive 0 pulse(0 {vdd} {start} {edge} {edge} {4 * period - edge} {8 * period})
rdin din_drive din 200

.include benches/include/macro.sp
.tran 0.5n {window + 16 * period + 2n} 0 10n

* hand the last two frames to the figure script
.control
echo "period $&period" > residue_timing.txt
echo "start $&window" >> residue_timing.txt
echo "frames 2" >> residue_timing.txt
linearize v(outp) v(outn)
let diff = v(outp) - v(outn)
wrdata residue_wave.txt diff
.endc
.end
