* Delay line with its clock generator

.param period=81.380208n
.param edge=0.5n
.param start=10n

* Supplies
vsup vdd 0 {vdd}

* Clock through a 200 Ohm source
vclk clksrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 200

* Mute held low through a 200 Ohm source
vmute mutesrc 0 0
rmute mutesrc mute 200

* Clock generator
xgen clk mute ph1 ph1b ph2 ph2b muted mutedb vdd 0 clock_gen

* Start in phase 2
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0

.include benches/include/line.sp
