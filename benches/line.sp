* Delay line driven by phase sources

.param period=81.380208n
.param edge=0.5n
.param start=10n

* Supplies
vsup vdd 0 {vdd}

* Clock reference for the figure script
vclk clk 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})

* Phases through 2 kOhm with 1 ns edges
* The sources stand in for the clock generator's drivers, about 2 kOhm at ss_cold. Each phase
* opens 1.5 ns after the other has started to close, which leaves a conduction gap of about
* 0.5 ns, under the generator's own 0.8 ns at its fastest corner.
.param phase_edge=1n
.param gap=1.5n
vph1 ph1src 0 pulse(0 {vdd} {start+gap} {phase_edge} {phase_edge} {period/2-gap-phase_edge} {period})
vph1b ph1bsrc 0 pulse({vdd} 0 {start+gap} {phase_edge} {phase_edge} {period/2-gap-phase_edge} {period})
vph2 ph2src 0 pulse({vdd} 0 {start} {phase_edge} {phase_edge} {period/2+gap-phase_edge} {period})
vph2b ph2bsrc 0 pulse(0 {vdd} {start} {phase_edge} {phase_edge} {period/2+gap-phase_edge} {period})
rph1 ph1src ph1 2k
rph1b ph1bsrc ph1b 2k
rph2 ph2src ph2 2k
rph2b ph2bsrc ph2b 2k

* Mute lines held released through 2 kOhm
vmuted mutedsrc 0 0
vmutedb mutedbsrc 0 {vdd}
rmuted mutedsrc muted 2k
rmutedb mutedbsrc mutedb 2k

.include benches/include/line.sp
