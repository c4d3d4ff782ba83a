* FIR-DAC carrier residue at half duty
.include benches/include/firdac.sp

* timing
.param period = 81.380208n
.param edge = 0.5n
.param release = 10n
.param first_rise = 30n
.param start = {first_rise + 1n}
.param window = {start + 12 * period}
.csparam period = {period}
.csparam window = {window}

* 4/8 duty resumed from the muted line, 12 clocks of settling and one frame
* Muted, the line already holds the state of 50% frames after their second one, so the stream
* resumes with two ones and needs no 20-clock flush. A wrong muted pattern would therefore reach
* the frame that is read. Over the 30 mismatch samples this moved the figure by -0.15 to +0.19 dB
* against a line flushed for 21 clocks, no more than moving the window within one run does.
vdin din_drive 0 pulse({vdd} 0 {start + 2 * period} {edge} {edge} {4 * period - edge} {8 * period})
rdin din_drive din 200

* mute released while clk is low, 20 ns before its first rising edge
vmute mute_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rmute mute_drive mute 200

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
