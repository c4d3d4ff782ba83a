# Design notes

Each entry is a design failure met while the first cut of the macro was built at typical, with its cause and the fix. Figures come from `signoff sim signoff/firdac.toml BENCH --corner CORNER` on the schematic unless the entry says otherwise.

## Current core

**Mirror unit width.** The planned 0.42/20 um finger falls in a model bin (L 8 to 20.2 um, W 0.42 to 0.55 um) whose binned Pclm turns negative at ss (-0.0043). With the model check off, as in the sign-off runs, that gave NaN and a failed operating point. The unit finger is now 0.5/20 um, which keeps every mirror device identical and still leaves room for the width shrink at ss. It costs 19% more array area, and the gate line grows to about 750 pF (estimated), so it settles somewhat slower than 50 us after power-up.

**Junction areas in the wrong unit.** The kit sets `.option scale=1.0u`, so `ad=0.145p` on a device was read as 0.145e-24 m2 and the junctions of the core were missing. Areas and perimeters are now written in um2 and um without a suffix, as in the other blocks.

**Trim gate switch.** With the gate line at 0.89 V at ss_cold, an nfet-only switch measured 16 kOhm and a pfet with its well on vdd 12 kOhm, against 1 kOhm. The switch is now a 128 um pfet (16 x 8 um) with its well on the gate line beside an 8 um nfet, 561 Ohm at ss_cold (trim_switch bench). The layout needs that separate n-well.

**Slow DC solves in the trim sweep.** Every operating point of the core fell back to gmin stepping, about 240 iterations, and the 256 solves took 48 to 58 s. The plain Newton attempt is skipped with `option noopiter`, which gave 36 s and the same figures. The cause was not found; transients of the core take about 2 iterations a step and are not affected.

**Noise deck without data.** A `.save` line left `.noise` with no vectors, and the bench stopped with its error. The noise deck saves everything.

**Trim span off centre.** With loads of exactly 2 kOhm a typical part needs 318.75 units (code 67.75), so a part 20% high could not be trimmed. The loads are two res_high_po_2p85 of l = 16.07 um, 1972 Ohm at tt and 25 C. A length of 16.2 um gave swings of 1.0094 V at code 0 and 0.67055 V at code 127. Reaching both 1.0 V and 0.6667 V needs the resistance scaled by 0.9907 to 0.9942 of that, and the middle of that window was taken. The trim_sweep bench now gives 1.0019 V and 0.66555 V, a reach of 20.15% below and 20.20% above 800 mV at tt. The window is only about 0.17% wide in resistance, so the drawn length must be held to it.

**Reach figure sign.** The first trim_sweep figure for the low end was negative (0.8/S0 - 1), and a row bounded above by -20 would have been met only by being negative. The figure is now the deficit (1 - 0.8/S0), held at 20% or more.

## Clock generator and delay line

**Transmission gate pin order.** The first cut had the gate pins of the transmission gates in the wrong place (the kit's order is d g s b) and the operating point was singular.

**Slow operating point.** The cross-coupled NOR loop of the clock generator needed about 6200 iterations of gmin stepping (12 s). A `.nodeset` on the four phase lines brought it to 192, in the clock bench and in the whole-macro fixture.

**Line starting with ones.** The floating master nodes settle where leakage leaves them, 1.71 V at tt, so the line started holding ones. The delay-line bench sets them to 0 with `.ic` (no `uic`), and the whole-macro benches flush the line with at least 20 clocks before any figure is taken.

**Conduction gap.** With no explicit delay the gap was only the difference of gate delays, 0.03 to 0.25 ns. Long-channel inverters on the falling edge of the feedback set it. L = 1 um gave 0.51 to 1.23 ns and L = 2 um gave 1.47 to 3.07 ns over the corners, and 1.4 um was kept.

**Droop at ff_hot.** A stored 0 drooped 73.7 mV over half a clock because of the subthreshold leakage of the 0.15 um gate nfet (about 4.5 nA at 85 C). Gate length 0.3 um brought it to 5.5 mV.

**Tap crossing at ss_cold.** With a buffer edge ratio of about 2, tap and tapb crossed at 1.14 V. A pull-down of L = 1.5 um and a 3 um pull-up moved the crossing to 1.45 V (89% of 1.62 V), so the switch pair never turns off.

**Gap timing error.** With a 1 ns maximum step, the default step control placed the 0.3 V crossings 0.14 ns late at ff_hot. `.option trtol=1` agrees with a 20 ps maximum step within 7 ps, in 7 s instead of 100 s.

## Whole macro

**Transient step forced to 0.5 ns.** ngspice caps the internal step at the print step when no maximum is given, so the step bench took 2.5 min. A maximum step of 10 ns gave the same samples in 1.5 min, and `.option klu` cut another quarter. The noise bench keeps the default solver, because KLU breaks `.noise`.

## CPU time at typical

Each figure is the time of one single-threaded ngspice run of the bench at tt through `signoff sim`, on an 8-core machine that was running other simulations at the same time, so the figures are upper bounds within about 20%.

| Bench | CPU time | Budget |
|---|---|---|
| step | 60 s | 2 min |
| codes | 366 s | 9 min |
| residue | 70 s a sample | 1.5 min a sample |
| taps | 2.7 s a sample | 20 s a sample |
| trim | 3.8 s a supply and temperature point | 1 min |
| trim_sweep | 36 s | 1 min |
| noise | 3.4 s | 30 s |
| trim_switch | 2.6 s | |
| clock_gen | 12 s | |
| delay_line | 57 s | |

A whole `signoff run signoff/firdac.toml` (three corners, 30 mismatch samples for the residue and the taps, the trim bench at five supply and temperature points, and the planted fault) took 12.5 min on 8 cores and 77 min of CPU time.
