* Mute released against the second clock generator's edges

.param period=81.380208n
.param edge=0.5n
.param start=10n

* Supplies
vsup vdd 0 {vdd}

* Clock through a 200 Ohm source
vclk clksrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 200

* Data input held low
vdin dinsrc 0 0
rdin dinsrc din2 200

* Mute through a 200 Ohm source
* mute is high at the start, which gives every node of the line an operating point, and is
* released in the first low clock. Each later pulse rises near one clock edge and is released
* half a clock later, near the other.
* mute schedule, written by benches/release_schedule.tcl
vmute mutesrc 0 pwl(
+ 0 {vdd} 71.0352n {vdd} 71.5352n 0 132.0703n 0 132.5703n {vdd} 172.7604n {vdd}
+ 173.2604n 0 295.0807n 0 295.5807n {vdd} 335.7708n {vdd} 336.2708n 0 458.0911n 0
+ 458.5911n {vdd} 498.7812n {vdd} 499.2812n 0 621.1016n 0 621.6016n {vdd} 661.7917n {vdd}
+ 662.2917n 0 784.1120n 0 784.6120n {vdd} 824.8021n {vdd} 825.3021n 0 947.1224n 0
+ 947.6224n {vdd} 987.8125n {vdd} 988.3125n 0 1110.1328n 0 1110.6328n {vdd} 1150.8229n {vdd}
+ 1151.3229n 0 1273.1432n 0 1273.6432n {vdd} 1313.8333n {vdd} 1314.3333n 0 1436.1536n 0
+ 1436.6536n {vdd} 1476.8437n {vdd} 1477.3437n 0 1599.1641n 0 1599.6641n {vdd} 1639.8542n {vdd}
+ 1640.3542n 0 1762.1745n 0 1762.6745n {vdd} 1802.8646n {vdd} 1803.3646n 0 1925.1849n 0
+ 1925.6849n {vdd} 1965.8750n {vdd} 1966.3750n 0 2088.1953n 0 2088.6953n {vdd} 2128.8854n {vdd}
+ 2129.3854n 0 2251.4557n 0 2251.9557n {vdd} 2292.1458n {vdd} 2292.6458n 0 2418.4274n 0
+ 2418.9274n {vdd} 2459.1175n {vdd} 2459.6175n 0 2585.3991n 0 2585.8991n {vdd} 2626.0892n {vdd}
+ 2626.5892n 0 2752.3708n 0 2752.8708n {vdd} 2793.0609n {vdd} 2793.5609n 0 2919.3424n 0
+ 2919.8424n {vdd} 2960.0325n {vdd} 2960.5325n 0 3086.3141n 0 3086.8141n {vdd} 3127.0042n {vdd}
+ 3127.5042n 0 3253.2858n 0 3253.7858n {vdd} 3293.9759n {vdd} 3294.4759n 0 3420.2575n 0
+ 3420.7575n {vdd} 3460.9476n {vdd} 3461.4476n 0 3587.2292n 0 3587.7292n {vdd} 3627.9193n {vdd}
+ 3628.4193n 0 3750.4896n 0 3750.9896n {vdd} 3791.1797n {vdd} 3791.6797n 0 3913.5000n 0
+ 3914.0000n {vdd} 3954.1901n {vdd} 3954.6901n 0 4076.5104n 0 4077.0104n {vdd} 4117.2005n {vdd}
+ 4117.7005n 0 4239.5208n 0 4240.0208n {vdd} 4280.2109n {vdd} 4280.7109n 0 4402.5312n 0
+ 4403.0312n {vdd} 4443.2213n {vdd} 4443.7213n 0 4565.5416n 0 4566.0416n {vdd} 4606.2318n {vdd}
+ 4606.7318n 0 4728.5521n 0 4729.0521n {vdd} 4769.2422n {vdd} 4769.7422n 0 4891.5625n 0
+ 4892.0625n {vdd} 4932.2526n {vdd} 4932.7526n 0 5054.5729n 0 5055.0729n {vdd} 5095.2630n {vdd}
+ 5095.7630n 0 5217.5833n 0 5218.0833n {vdd} 5258.2734n {vdd} 5258.7734n 0 5380.5937n 0
+ 5381.0937n {vdd} 5421.2838n {vdd} 5421.7838n 0 5543.6041n 0 5544.1041n {vdd} 5584.2942n {vdd}
+ 5584.7942n 0 5706.6146n 0 5707.1146n {vdd} 5747.3047n {vdd} 5747.8047n 0 5869.6250n 0
+ 5870.1250n {vdd} 5910.3151n {vdd} 5910.8151n 0 6032.6354n 0 6033.1354n {vdd} 6073.3255n {vdd}
+ 6073.8255n 0 6195.6458n 0 6196.1458n {vdd} 6236.3359n {vdd} 6236.8359n 0 6358.6562n 0
+ 6359.1562n {vdd} 6399.3463n {vdd} 6399.8463n 0 6521.6666n 0 6522.1666n {vdd} 6562.3567n {vdd}
+ 6562.8567n 0 6684.6771n 0 6685.1771n {vdd} 6725.3672n {vdd} 6725.8672n 0 6847.6875n 0
+ 6848.1875n {vdd} 6888.3776n {vdd} 6888.8776n 0 7010.6979n 0 7011.1979n {vdd} 7051.3880n {vdd}
+ 7051.8880n 0 7173.7083n 0 7174.2083n {vdd} 7214.3984n {vdd} 7214.8984n 0 7336.7187n 0
+ 7337.2187n {vdd} 7377.4088n {vdd} 7377.9088n 0 7499.7291n 0 7500.2291n {vdd} 7540.4192n {vdd}
+ 7540.9192n 0 7662.7396n 0 7663.2396n {vdd} 7703.4297n {vdd} 7703.9297n 0 7744.6198n 0
+ 7745.1198n {vdd} 7785.3099n {vdd} 7785.8099n 0 7830.2112n 0 7830.7112n {vdd} 7870.9013n {vdd}
+ 7871.4013n 0 7915.8027n 0 7916.3027n {vdd} 7956.4928n {vdd} 7956.9928n 0 8001.3942n 0
+ 8001.8942n {vdd} 8042.0843n {vdd} 8042.5843n 0 8086.9856n 0 8087.4856n {vdd} 8127.6757n {vdd}
+ 8128.1757n 0 8172.5771n 0 8173.0771n {vdd} 8213.2672n {vdd} 8213.7672n 0 8258.1686n 0
+ 8258.6686n {vdd} 8298.8587n {vdd} 8299.3587n 0 8343.7601n 0 8344.2601n {vdd} 8384.4502n {vdd}
+ 8384.9502n 0 8429.3515n 0 8429.8515n {vdd} 8470.0416n {vdd} 8470.5416n 0 8511.2317n 0
+ 8511.7317n {vdd} 8551.9218n {vdd} 8552.4218n 0 8592.8619n 0 8593.3619n {vdd} 8633.5520n {vdd}
+ 8634.0520n 0 8674.4922n 0 8674.9922n {vdd} 8715.1823n {vdd} 8715.6823n 0 8756.1224n 0
+ 8756.6224n {vdd} 8796.8125n {vdd} 8797.3125n 0 8837.7526n 0 8838.2526n {vdd} 8878.4427n {vdd}
+ 8878.9427n 0 8919.3828n 0 8919.8828n {vdd} 8960.0729n {vdd} 8960.5729n 0 9001.0130n 0
+ 9001.5130n {vdd} 9041.7031n {vdd} 9042.2031n 0 9082.6432n 0 9083.1432n {vdd} 9123.3333n {vdd}
+ 9123.8333n 0 9164.2734n 0 9164.7734n {vdd} 9204.9635n {vdd} 9205.4635n 0 9245.9036n 0
+ 9246.4036n {vdd} 9286.5937n {vdd} 9287.0937n 0 9327.5338n 0 9328.0338n {vdd} 9368.2239n {vdd}
+ 9368.7239n 0 9409.1640n 0 9409.6640n {vdd} 9449.8541n {vdd} 9450.3541n 0)
.param release_stop = 9531.4843n
.csparam release_stop = {release_stop}
.csparam releases = 69
.csparam clocks = 117
* end of the mute schedule
rmute mutesrc mute 200

* Generator driving the slices
* The phase lines see only the stages' gates, so the tails are held off and the outputs held at
* vdd, and the core and the loads are left out.
xgen clk mute ph1 ph1b ph2 ph2b muted mutedb vdd 0 clock_gen
xslices din2 ph1 ph1b ph2 ph2b muted mutedb gate outp2 outn2 vdd 0 slices
vgate gate 0 0
voutp outp2 0 {vdd}
voutn outn2 0 {vdd}

* Start in phase 2
.nodeset v(ph1)=0 v(ph1b)={vdd} v(ph2)={vdd} v(ph2b)=0

* Resolve the phase edges as the clock bench does
.option trtol=1

.control
set num_threads=1
save v(clk) v(mute) v(ph1) v(ph1b) v(ph2) v(ph2b) v(muted) v(mutedb) v(vdd)
echo "Running $&clocks clocks"
tran 10p $&release_stop 0 1n

* Check the operating point
* clk is low and mute high at the start, so the generator holds phase 2.
let vsup = v(vdd)[0]
if (v(ph2)[0] lt vsup - 0.05) | (v(ph2b)[0] gt 0.05) | (v(ph1)[0] gt 0.05) | (v(ph1b)[0] lt vsup - 0.05)
  echo "error: the operating point did not hold"
  quit 1
end
if (v(muted)[0] lt vsup - 0.05) | (v(mutedb)[0] gt 0.05)
  echo "error: the operating point is not muted"
  quit 1
end

* Hand the run to the figure script
* The waveforms are written at the simulator's own points, with twelve digits, because eight
* digits cannot tell apart two points a few femtoseconds apart late in the run.
echo "vdd $&vsup" > release_timing.txt
echo "releases $&releases" >> release_timing.txt
set numdgt=12
wrdata release_wave.txt v(ph1) v(ph1b) v(ph2) v(ph2b) v(clk) v(mute)
.endc
.end
