# Design notes

Each entry is a design failure met while the first cut of the macro was built at typical, with its cause and the fix. Figures come from `signoff sim signoff/firdac.toml BENCH --corner CORNER` on the schematic unless the entry says otherwise.

## Current core

**Mirror unit width.** The planned 0.42/20 um finger falls in a model bin (L 8 to 20.2 um, W 0.42 to 0.55 um) whose binned Pclm turns negative at ss (-0.0043). With the model check off, as in the sign-off runs, that gave NaN and a failed operating point. The unit finger is now 0.5/20 um, which keeps every mirror device identical and still leaves room for the width shrink at ss. It costs 19% more array area, and the gate line grows to about 750 pF (estimated), so it settles somewhat slower than 50 us after power-up.

**Junction areas in the wrong unit.** The kit sets `.option scale=1.0u`, so `ad=0.145p` on a device was read as 0.145e-24 m2 and the junctions of the core were missing. Areas and perimeters are now written in um2 and um without a suffix, as in the other blocks.

**Trim gate switch.** With the gate line at 0.89 V at ss_cold, an nfet-only switch measured 16 kOhm and a pfet with its well on vdd 12 kOhm, against 1 kOhm. The switch became a 128 um pfet (16 x 8 um) with its well on the gate line beside an 8 um nfet, 561 Ohm at ss_cold (trim_switch bench). It was widened again to 256 um after the crossed corners (see below). The layout gives these pfets their own n-well.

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

## Mute

mute passes a static latch in clock_gen that is transparent while clk is low, and the latched level gates the clock and drives the pulls. Each delay stage pulls its master node through a transmission gate of 0.42/0.3 um devices to its rest tie, vdd for stages 1, 2, 7 to 10 and 15 to 18 and vss for the others, and the dummy stage's node is pulled to vss. Figures here come from `signoff sim signoff/firdac.toml BENCH --corner CORNER --schematic`.

**Mute latch against the direct clock.** With the input gate on clk itself, a mute edge just before a rising clk passes the still-open latch and reaches the gate after clk has, and at a falling edge a latch enabled by clk opens before the gate sees a low clock. The gate now takes clk through two inverters that slow only its rising edge (0.78 ns at ff_hot to 1.43 ns at ss_cold), and the latch is enabled by nor(clk, delayed clk), so it closes 0.09 to 0.17 ns after clk rises and opens only once the gate already sees a low clock. A sweep of the release every 0.05 ns within 1 ns of both clock edges gave no runt phase at ss_cold or ff_hot (a one-off copy of the release bench). The cost is that ph1 now opens 0.8 to 1.6 ns later after the rising edge and ph2 0.1 to 0.2 ns later after the falling edge, which leaves the bit and step figures as they were (shape_error_pct 0.0002 %FS at tt). The input gate no longer keeps a floating clk from drawing current, because clk first meets an inverter: with mute high and clk held at mid-rail the block drew 72 uA at ff_hot against 4.07 uA with clk low (a one-off operating point), so the clock must stop low, as the power-down sequence says.

**Release wave went back in time.** wrdata's default eight digits printed two points 10 fs apart at 3.59 us as equal, and the figure script refused the file. The release deck sets `numdgt=12`.

**Release sweep cost.** The release bench releases mute 69 times in 117 clocks, every 0.25 ns within 3 ns of both clock edges and 18 times spread over the rest of the clock. A first schedule of 0.5 ns steps cost 3.9 CPU-minutes over the three corners and found no runt at any of them (gap 1.127 to 1.158 ns at tt, 1.802 to 1.859 ns at ss_cold, 0.831 to 0.852 ns at ff_hot). The rows release_gap and release_runts hold the finer schedule at ff_hot only, where the runt was met, at 2.4 CPU-minutes (no runt, gap 0.824 to 0.854 ns). benches/release_schedule.tcl writes that schedule into the deck, and the final CI run gave no runt and a gap of 0.829 to 0.853 ns on it.

**Droop reading at ss_cold.** With the pulls in place the droop figure rose from 1.16 to 3.22 mV at ss_cold and from 5.46 to 7.01 mV at ff_hot. At ff_hot the extra 1.5 mV is the leakage of the pull-up on stage 10. At ss_cold it is not leakage. The phases now switch later, so the reading window, which starts 5 ns after each clock edge, catches the tail of the edge's coupling into the stored node, and the same waves read from 6 or 7 ns give 0.9 to 1.1 mV. The window was left as it is, which reads high.

**Muted and released macro.** The mute bench plays 50% frames from a muted operating point, mutes again after the second one of a frame and stops the clock. At tt it gave a step of -0.210 mV from the running level to the muted output, an in-band release peak of 0.219 mV, 227.47 uA of muted supply current and 0.025 uA with the reference stopped (`signoff sim signoff/firdac.toml mute --corner tt --schematic`). With the pulls holding stages 1 to 10 high instead, the muted output was the same but the release peak was 12.7 mV, which is the planted fault held_pattern. In the final CI run of the mute's landing, on the extracted core and loads at tt, ss_cold and ff_hot, the step was -0.052 to -0.311 mV, the release peak 0.054 to 0.325 mV, the muted supply current 227.3 to 231.9 uA, and 0.006 to 4.24 uA with the reference stopped.

## Whole macro

**Transient step forced to 0.5 ns.** ngspice caps the internal step at the print step when no maximum is given, so the step bench took 2.5 min. A maximum step of 10 ns gave the same samples in 1.5 min, and `.option klu` cut another quarter. The noise bench keeps the default solver, because KLU breaks `.noise`.

## Drawn core

The core is drawn by layout/dac_core.tcl and signed off on its merged extraction (layout/merge.tcl). It is 404.7 um by 631.3 um (0.2555 mm2). Nine rows of 427 places hold, from the top, a dummy row, three tail rows, the trim row, three tail rows and a dummy row, with tie columns at the row ends and every 33 places. The trim row keeps its trim groups at the centre and tail units in its outer places. 887 dummy units close the array. The 20 switch pairs sit below the array in two banks of ten, and the trim switches and inverters at the left. The centroid offsets that the script prints are 0.19 to 0.29 um in x for every net and 4.3 um in y for most nets, because the trim row has a vss rail below it and its gate-bus channel above it.

**Two-tap trial.** Before the full array, the same script drew a small array with its tap table replaced (taps 1 and 2 at two units per coefficient unit, five M_ref units, two trim bits) against a small schematic of the same form. `signoff extract` took 2.4 s and kept drain1, drain2, gate0 and gate1, and DRC and LVS passed (8 s and 2 s). The step bench was then timed on the whole extracted core instead of the trial (78 s at tt against 60 s on the schematic, see CPU time).

**LVS took 18 minutes.** The first floorplan had seven rows of 705 places and 1979 dummy units drawn as ordinary three-finger stacks. netgen compared 14,862 devices, 14,721 of them identical mirror fingers, and LVS took 1068 s in a whole `signoff run signoff/dac_core.toml`. netgen breaks the symmetry of every set of parallel units one unit at a time. On synthetic netlists of 250, 500 and 1000 three-finger units it took 0.9, 2.5 and 17 s, so its time grows about as the cube of the unit count, and neither the finger orientation nor the number of nets changed that. The dummies now have every diffusion contacted to vss, so each of their fingers is shorted and signoff's LVS drops it from both netlists, and the schematic writes them as shorted fingers. The floorplan was cut to nine rows of 427 places, with tail units in the trim row's outer places, which brought the dummies from 1979 to 887. LVS now compares 8,874 devices.

**Latch-up tie distance.** Magic's full rules want every diffusion within 15 um of a tie (LU.2), and the inner diffusions of a 63 um stripe lie up to 31 um from the rails. The gaps between the fingers were widened to 1.2 um, and tie islands sit in those gaps in the tie columns.

**Wider pass pfets.** With 32 fingers, parts of the pfets' p-diffusion lay more than 15 um from an n-tap (LU.3, 35 errors in Magic's rules). A second well tie at the far end of each pfet cleared them.

**Switch row wider than the array.** All 20 pairs in one row came to about 530 um. They sit in two banks of ten, and the banks' output straps join on metal3.

**Flat extraction too slow to simulate.** Magic's flat netlist of the first floorplan (15,895 device lines) was still solving the core's DC row after 7.5 min, and the trim_switch deck on it had not finished after 28 min. On the merged netlist the same deck took 2.5 s and gave the same readings. The merge recognises each three-finger unit and writes the units of one net as one instance with m and count, and folds every other set of identical parallel devices into one line with m and mult.

**Capacitance on inner nets.** Magic writes capacitors of a few aF on the inner nets of units where wiring crosses a finger gap. The merge moves each to its unit's source, because the two lower fingers work in triode and hold the inner nets close to it, and drops those that then close on one net. On the core that moved 94.6 fF and dropped 89.3 fF of 18,952 fF (`make extract`).

**Extraction spent its time in netgen.** `signoff extract` took 6.4 min, nearly all of it one netgen match that gives the flat netlist the schematic's net names and port order, and the two configurations could not start before it ended. The core is now extracted by layout/extract.tcl, Magic's flat C-only extraction of the written GDS (9.4 s), and the merge takes the port order from the schematic and checks that every port is a labelled net of the extraction. `make extract` takes 38 s. The merged netlist holds the same 2928 units in 28 instances, 90 folded lines and 18,863.113 fF as before, with Magic's own names on the unlabelled nets, and `signoff run signoff/dac_core.toml` passed DRC, LVS, pex and its rows on it.

**Unit cells written into the project root.** Magic saves the unit cells into its working folder, so the first script left .mag files beside the Makefile, and saving them under a path broke the cells that followed. The script now works inside build/layout.

**Unit kept at three fingers.** One 0.5/60 um finger in place of three 0.5/20 um fingers in series would let netgen merge the units and shorten every netlist match of the core. The kit's combined models, which signoff loads, have nfet_01v8 bins only up to L = 20.2 um, and an operating point of a 0.5/60 device there stops with "could not find a valid modelname". The unit stays three fingers, and every new device size now gets a one-point `signoff sim` operating point before it is adopted.

**Extraction warnings.** Magic prints 2661 warnings, "device missing 1 terminal; connecting remainder to node vss", when it extracts the core (`make extract`). They are the three fingers of each of the 887 dummy units, whose drain and source are both contacted to vss, and they are expected.

## Loads drawn

The loads are drawn by layout/load.tcl as four res_high_po_2p85 of l = 16.07 um from one generator cell, a dummy, outp, outn and a dummy, in the same orientation, inside a guard ring that ties the substrate. A metal1 strap joins the two vdd heads, and outp and outn leave their heads on metal2. The cell is 14.4 um by 22.6 um. The script counts each unshared path's cuts, 48 mcon from each head to the vdd strap (0.194 Ohm) and 48 mcon and 48 via1 from each head to its output (0.288 Ohm), with mcon at 9.3 Ohm and via1 at 4.5 Ohm from the kit's Magic tech file, and writes them to build/layout/load_paths.txt. signoff/load.toml holds the larger load with those paths against one kit resistor of l = 16.07 um in the same run, 0.4813 Ohm at tt, ss_cold and ff_hot against 0 to 0.6 Ohm. With the drawn loads in the macro's configuration, the final CI run of their landing gave trim reaches of 20.148% below and 20.201% above 800 mV at tt, as on the schematic, because CI extracts capacitance only and the loads' own resistance is the kit's.

**A limit on resistance alone cannot see the window.** The trim window is about 3.4 Ohm of 1972 Ohm, while the corners move the loads from 1745 to 2210 Ohm (`signoff run signoff/load.toml`). The row therefore holds the drawn load's excess over the design's resistor at the same corner. A length one grid step (5 nm) longer reads 1.05 Ohm and one step shorter -0.09 Ohm, and both miss (schematic copies of the bench at tt).

**Six digits from echo.** ngspice's echo prints six digits, which resolve only 0.01 Ohm on 1972 Ohm. The deck writes each load's difference from the design's resistor instead of the drops themselves.

**Stale layout after a script error.** Magic exits with status 0 after an error in a script, so a stopped draw could have left an old GDS and paths file in place. The script deletes both before it draws.

**Contact resistance at its high corner.** With Magic's high figures (mcon 23 Ohm, via1 15 Ohm) the output path would be 0.79 Ohm and the vdd path 0.48 Ohm, over the 0.3 Ohm hold, and the heads have no room for more cuts. The row uses the typical figures, because the reach rows hold at tt.

**Noise bench named the schematic's resistors.** The noise bench checked that the loads make noise by reading the shares of xload.xloadp and xload.xloadn, which the drawn netlist names x1 and x3, so the dynamic range row stopped with "the loads make no noise" once the loads' layout key was in. The deck now writes every device's share with `print all`, and the figure script sums the shares of every device under xload. It gave 1.139 uV from the loads and 95.517 dB at tt on the schematic and on the drawn loads alike (`signoff sim signoff/firdac.toml noise --corner tt --schematic`, and the same bench with the loads' layout key and the core's schematic).

## Delay line and clock generator drawn

The delay line is drawn by layout/delay_line.tcl. The stage is one cell of 14 kit devices, placed 20 times as x1 to x20 in two rows of ten, stages 1 to 10 in the lower row and 11 to 20 in the upper row, both left to right in the order of the core's two switch banks. The stage pitch is 21.8 um, so a row of ten is as wide as a bank. The upper row is the lower row turned about a shared vdd rail, and the dummy stage closes the upper row. The phase and mute lines run along each row on metal2 and are joined at the left end, where the clock generator sits, and q10 returns to stage 11 on a track of its own below the lower row. The cell is 231.0 um by 34.6 um. The clock generator is drawn by layout/clock_gen.tcl as one row of nfets and one of pfets around a channel of metal2 tracks, with the phase 2 half a mirror image of the phase 1 half about its drivers, 74.5 um by 13.4 um. Each block has a configuration of its own, signoff/delay_line.toml and signoff/clock_gen.toml, with DRC, LVS and one row at tt, ss_cold and ff_hot. The line's row runs it alone with its phases from 2 kOhm sources with 1 ns edges. The generator's row drives the drawn line as `make extract` writes it with `signoff extract` (build/extracted/delay_line.spice), so its phase lines carry their wiring and every stage's gates. Both blocks take their layout key in signoff/firdac.toml, and delay_line takes delay_stage's place in its cells list. Neither needs an extracted key, because every device is drawn as one finger of its schematic size. The estimated 60 fF on each phase and mute line left the line's schematic.

**Lines beside the devices.** The first draft of the line was 19.7 um tall, with its lines 0.18 um apart over the devices. It extracted about 50 fF between each mute line and the phase line beside it, 24 fF from ph1 to q10, and 0.1 to 0.19 fF from the phase lines onto n1 and n3, whose own capacitance is about 2 to 3 fF. The lines now run clear of the devices, 1 um apart, the mute lines nearest the devices with a vdd or vss shield between them and the phase lines, and q10 returns below the lower row. The extraction gives 70 to 74 fF on each phase line, 60 fF on each mute line and at most 0.017 fF from a phase line onto x10's n1 or n3 (`signoff extract signoff/delay_line.toml delay_line`). The cell grew to 34.6 um.

**Well edge at the row ends.** The first drawn line had 32 errors in Magic's full rules, "N-well overlap of N-tap < 0.18um (diff/tap.10)", where the tie strips ran to the ends of a row. They stop 0.2 um short of the ends now.

**Gap on the drawn generator.** Into the extracted line, the drawn clock generator gave a conduction gap of 3.27 ns at tt, 5.17 to 5.34 ns at ss_cold and 2.32 to 2.35 ns at ff_hot, against 0.5 to 3 ns, while its schematic into the same line gave 1.10 ns at tt (`signoff sim signoff/clock_gen.toml clock_load`, drawn and with `--schematic`). The end delays' long devices (xh1p and xk1n, L = 1.4 um) were sized against gate loads alone, and the drawn wiring adds 12.6 fF on f1d and f2d, which run across the cell to the other phase's NOR, and 5 fF on h1 and h2. L = 0.8, 0.6, 0.5 and 0.4 um on all four devices gave 1.35 to 3.29, 1.07 to 2.73, 0.95 to 2.47 and 0.81 to 2.16 ns over the three corners, on a copy of the drawn generator's extraction with those lengths. L = 0.4 um centres the window, because the crossed corners reach about 13% below ff_hot and 6% above ss_cold (see Crossed corners). The drawn generator's row now gives 0.796 to 2.097 ns (`signoff run signoff/clock_gen.toml`). The schematic alone no longer carries the wiring that these lengths are sized for, and its gap is 0.38 ns at tt (`signoff sim signoff/firdac.toml clock_gen --corner tt --schematic`), so the gap rows hold only on the drawn generator.

**Clock delay on the drawn generator.** The mute latch's margin is the delay of cd behind clk, set by xj0n and xj1p (L = 1.4 um). With 11.4 fF of drawn wiring on cd, cd rose 2.07 ns after clk at ff_hot and 4.34 ns at ss_cold, and ph1 opened 5.9 ns after the rising clock edge at tt. The droop figure then read 46.8 mV at tt on the macro against 50 mV, because its window opened 5 ns after the edge, before the master inverter's edge coupled into the held n3. L = 0.6 um gives cd 0.98 ns behind clk at ff_hot and 2.25 ns at ss_cold, so the latch, which closes 0.16 to 0.27 ns after clk, keeps 0.82 ns of margin at ff_hot against the 0.69 ns of the schematic (probes of a copy of the generator's run at both corners). L = 0.4 um left 0.56 ns. The release rows on the drawn blocks gave no runt and a gap of 0.784 to 0.835 ns at ff_hot (`signoff sim signoff/firdac.toml release --corner ff_hot`). They now run in the clock generator's configuration, into the drawn line as `make extract` writes it, and gave the same figures there (`signoff run signoff/clock_gen.toml`).

**Droop window.** The drawn generator still opens ph1 up to 7.1 ns after the rising edge at ss_cold, so the droop window now opens 10 ns after each clock edge instead of 5 ns, and the change over the rest of the half clock is still scaled to the whole half clock. The delay line bench gave 2.0 mV at ss_cold on the drawn blocks (`signoff sim signoff/firdac.toml delay_line --corner ss_cold`), and the line alone with its source phases 1.45 to 1.81 mV over the three corners.

**Leakage point without the reference.** On the drawn blocks the mute bench's operating point with the reference stopped failed dynamic and true gmin stepping and source stepping, and ngspice fell back to a transient op, which left the clock generator's loops part-way and read 4.07 uA at tt against 0.025 uA on the schematic. A sweep of the reference down to zero from the muted point converged on one run and failed on the next (-0.33 uA, the first clean-clone CI run of the drawn leaves). Both had KLU. Copies of that run's deck gave 0.025 uA at tt with the default solver, for the fresh operating point and for the sweep alike, and failed with KLU again. The mute deck therefore keeps the default solver, and its figure script now stops when the run's log shows that any operating point fell back to a transient op.

**Switching-edge charge on the drawn line.** On the schematic the running stream sits 0.2 to 0.36 mV above the muted output from the charge of its switching edges. On the drawn blocks that charge almost cancels, and the mute step and the release peak read -0.005 and 0.005 mV at tt and -0.012 and 0.012 mV at ff_hot, against -0.170 and 0.177 mV on the schematic at tt (`signoff sim signoff/firdac.toml mute`, with and without `--schematic`). signoff took the release peak of 0.0048 mV for a figure short of its prefix, so the mute bench lists it as printed.

## Power-up

The power-up bench (benches/powerup.sp) starts the reference with a 10 ns edge at 1 us, the supplies up, from the operating point with the reference off, and gives the time until v(outp) - v(outn) at all ones stays within 0.1% of its value at the operating point with the reference on. On the schematic it gave 41.8 us at tt, 42.5 us at ss_cold and 43.0 us at ff_hot (`signoff sim signoff/firdac.toml powerup --corner tt --schematic`, and likewise), against the design's own limit of 60 us. The final CI run of the mute's landing gave 42.7 to 43.9 us on the extracted core and loads.

**Long steps under the trapezoidal rule.** With a 250 ns maximum step and the default trapezoidal rule the swing showed a false overshoot of about 0.1 mV and a slow tail, and the bench reported 49.2 us at tt against 41.75 us with a 50 ns step. Gear integration gives 41.75 us at 250 ns steps, so the deck uses it and keeps the run near 3 CPU-seconds.

## Model

The model (models/firdac.sv) takes its tap currents, trim law and loads from DC runs of the core and loads at each corner, which the model bench (benches/model.tcl) makes before it runs the model in Icarus and the nine codes on transistors. Unless an entry says otherwise, figures here come from `signoff sim signoff/firdac.toml model --corner tt --schematic`.

**Loads read through an unsaved node.** The first block deck computed each load as (v(vdd) - v(loadp)) / 100 uA, but its `.save` line left v(vdd) out, and the loads read 0.0002 Ohm. The model's swing collapsed and error_pct came out at 49.9%. The deck now writes the run's supply into the expression, and the loads read 1971.7 Ohm.

**Supply check without the load currents.** The block deck checks the supply current at every operating point, as the other core decks do, to catch a gate line that did not settle. The deck also sinks 100 uA from each of a second pair of loads, which the first expected current left out, so every point was refused. The 200 uA are now part of the expected current.

**Parameter files read too loosely.** `$sscanf` with `%f` took "1e-05x" as 1e-05 and "3.5" as tap 3 with a current of 0.5, in both Icarus and Verilator. The model now splits each line into words and checks every number itself before it converts it. Icarus 12, the Debian package, also rejected `continue`, `$fgets` into a string and methods on a queue element, which Icarus 13 accepts. The model avoids all three, and the tests run it in both.

**Testbench ran on after the last bit.** In Verilator 5.032, the Debian package, the testbench's read loop went on after `$finish` at the end of the bit file and stopped on the next character it read as a bad bit. The loop now ends on end of file and only then calls `$finish`. Verilator 5.046 and both Icarus versions had stopped at once.

**Model against transistors.** At tt the codes 0/8 and 8/8 agree within 0.05 mV. The codes in between lie 0.2 to 0.36 mV above the model on transistors, the charge of the switching edges, which the model leaves out. That gives error_pct = 0.0446% at tt on the schematic against the 0.2% limit.

**Nine codes side by side.** The nine codes on transistors take about 290 clocks, 6 CPU-min on the schematic. The bench splits them into three transients of three codes each, each flushing its own line, and runs them at once beside the block run. At tt that took 2 min 10 s and 6.3 CPU-min. The codes bench now plays the same three transients (benches/macro_runs.tcl), so at each corner the two benches' decks are the same text on the same netlists, and their waves were the same byte for byte in a clean-clone CI run in which both benches still ran them. Only the first of the two benches to start runs them, in a folder of the run's own named by a digest of the decks with every file that they include, comment lines left out, and the other waits for them and copies the waves. `signoff sim signoff/firdac.toml model codes --corner tt` ran them once and gave line_error_pct 0.0293 and error_pct 0.0339, as the two benches had given alone.

**Mute in the model.** The model takes mute through a latch transparent while clk is low, holds the register in the muted pattern and does not shift while it is high, and shifts again from the falling edge after the one that takes a release. The first tests released mute only while clk was low, so a model that shifted at the edge that takes the release passed them. A release made while clk is high, which must give the same samples as one made in the low half clock that follows it, now catches that slip (tests/model_test.tcl).

## Crossed corners

Every block's short benches were run once at the crossings of process, supply, temperature and passives that the specification's ranges allow, with `make -j3 crossings` (benches/crossings.toml, no mismatch samples), at that time one `signoff sim` call for each bench and corner. That run is outside CI. The corners were ss_cold_high (ss, 1.98 V, 0 C), ss_hot (ss, 1.62 V, 85 C), ff_hot_low (ff, 1.62 V, 85 C), ff_cold_high (ff, 1.98 V, 0 C), ss_cold_rclow (ss, 1.62 V, 0 C, resistors and capacitors low), ff_hot_rchigh (ff, 1.98 V, 85 C, resistors and capacitors high), sf_cold (sf, 1.62 V, 0 C) and fs_cold (fs, 1.62 V, 0 C), with typical passives where none are named. The 64 runs took 7.9 min on three cores and 23 CPU-min. The figures below come from that run on the schematic, before the trim gate switches were widened.

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_cold_rclow | ff_hot_rchigh | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| step shape error (%FS) | at most 0.5 | 0.0002 | 0.0003 | 0.0004 | 0.0003 | 0.0005 | 0.0003 | 0.0003 | 0.0003 |
| clock gap, least (ns) | 0.5 to 3 | 0.960 | 1.877 | 1.306 | 0.712 | 1.827 | 0.824 | 1.626 | 1.459 |
| clock gap, greatest (ns) | 0.5 to 3 | 1.010 | 1.944 | 1.363 | 0.737 | 1.834 | 0.869 | 1.649 | 1.506 |
| delay line bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dynamic droop (mV) | at most 50 | 2.10 | 1.38 | 4.91 | 0.73 | 1.16 | 5.46 | 1.83 | 0.88 |
| MSB trim gate switch (Ohm) | at most 1000 | 218.7 | 148.4 | 112.2 | 100.7 | 561.3 | 78.5 | **1173.9** | 168.1 |
| lowest tail drain (V) | at least 0.6 | 1.090 | 0.814 | 0.882 | 1.156 | 0.774 | 1.197 | 0.858 | 0.756 |
| lowest switch Vds (V) | at least 0.3 | 0.497 | 0.396 | 0.324 | 0.427 | 0.511 | 0.312 | 0.367 | 0.470 |
| trim range (%) | at least 20 | 20.170 | 20.175 | 20.168 | 20.157 | 20.178 | 20.159 | 20.171 | 20.176 |
| trim step (%) | at most 0.4 | 0.39795 | 0.39785 | 0.39782 | 0.39772 | 0.39809 | 0.39765 | 0.39798 | 0.39807 |
| dynamic range (dB) | at least 90 | 95.71 | 95.15 | 94.84 | 95.39 | 97.05 | 93.74 | 95.54 | 95.56 |
| tap 1 current (uA) | | 1.1924 | 1.1912 | 1.1918 | 1.1936 | 1.1908 | 1.1936 | 1.1916 | 1.1905 |
| trimmed full scale at 1.8 V, 25 C (%) | -0.5 to 0.5 | 0.031 | 0.031 | -0.077 | -0.077 | 0.088 | 0.082 | -0.149 | 0.091 |
| untrimmed full scale at 1.8 V, 25 C (%) | | -0.60 | -0.60 | 0.24 | 0.24 | -15.15 | 14.04 | -0.15 | -0.23 |

The reach rows hold about the typical part only, and the mismatch rows need samples, so neither is judged at a crossing. clock_gen and the delay line contain no kit resistor or capacitor, so ss_cold_rclow and ff_hot_rchigh repeat their ss_cold and ff_hot figures. The switch Vds at ff_hot_rchigh keeps only 12 mV of margin, because the high resistors drop the most there while the fast switches need the least Vgs.

The crossed corners were run once more with every block drawn, the core from its merged extraction and the loads, the delay line and the clock generator from Magic's, after the clock generator's delays were resized (see Delay line and clock generator drawn) and with the widened trim gate switches. `make -j2 crossings` now gives the short benches one `signoff sim` call for every corner and the trim a second, because each call that holds the drawn core repeats its netlist matches. It took 20.8 min on 8 cores and 67 CPU-min, with no row missed but the reach rows.

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_cold_rclow | ff_hot_rchigh | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| step shape error (%FS) | at most 0.5 | 0.0009 | 0.0010 | 0.0010 | 0.0009 | 0.0015 | 0.0012 | 0.0010 | 0.0010 |
| clock gap, least (ns) | 0.5 to 3 | 1.146 | 1.910 | 1.261 | 0.762 | 2.009 | 0.796 | 1.725 | 1.561 |
| clock gap, greatest (ns) | 0.5 to 3 | 1.207 | 2.011 | 1.326 | 0.816 | 2.097 | 0.852 | 1.810 | 1.627 |
| delay line bit errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dynamic droop (mV) | at most 50 | 2.39 | 2.05 | 2.18 | 2.42 | 2.00 | 1.86 | 1.87 | 1.86 |
| MSB trim gate switch (Ohm) | at most 1000 | 157.9 | 74.6 | 58.2 | 81.0 | 282.4 | 47.6 | 792.3 | 84.2 |
| lowest tail drain (V) | at least 0.6 | 1.090 | 0.814 | 0.882 | 1.156 | 0.774 | 1.197 | 0.858 | 0.756 |
| lowest switch Vds (V) | at least 0.3 | 0.497 | 0.396 | 0.324 | 0.427 | 0.511 | 0.312 | 0.367 | 0.470 |
| switch edge (V) | | 0.053 | 0.064 | 0.065 | 0.059 | 0.056 | 0.066 | 0.058 | 0.060 |
| trim range (%) | at least 20 | 20.170 | 20.175 | 20.168 | 20.157 | 20.177 | 20.159 | 20.171 | 20.176 |
| trim step (%) | at most 0.4 | 0.39787 | 0.39791 | 0.39788 | 0.39765 | 0.39802 | 0.39770 | 0.39792 | 0.39800 |
| dynamic range (dB) | at least 90 | 95.84 | 95.32 | 94.98 | 95.50 | 97.18 | 93.88 | 95.65 | 95.68 |
| tap 1 current (uA) | | 1.1924 | 1.1911 | 1.1917 | 1.1936 | 1.1908 | 1.1935 | 1.1915 | 1.1905 |
| trimmed full scale at 1.8 V, 25 C (%) | -0.5 to 0.5 | 0.031 | 0.031 | -0.078 | -0.078 | 0.088 | 0.082 | -0.150 | 0.091 |
| untrimmed full scale at 1.8 V, 25 C (%) | | -0.60 | -0.60 | 0.24 | 0.24 | -15.15 | 14.04 | -0.15 | -0.23 |

Beside the schematic's figures above, the drawn blocks move only the clock generator's and the line's rows. The gap lies 0.762 to 2.011 ns against 0.712 to 1.944 ns, because the drawn generator's delays were sized for its wiring. The droop reads 1.9 to 2.4 mV against 0.7 to 5.5 mV, because its window now opens 10 ns after the clock edge. The step error rose from 0.0002 to 0.0005 %FS to 0.0009 to 0.0015 %FS. The core's and the loads' rows hardly move between the schematic and the drawn blocks. The dynamic range rose by 0.1 to 0.2 dB, the headroom, trim and tap figures are the same to their last digit, and the trim gate switch gives the widened switches' figures here.

**Trim gate switch at sf_cold.** The MSB unit's gate switch measured 1174 Ohm against its 1000 Ohm limit. The mirror nfets are fast and the pass pfet is slow at this corner, so the gate line sits at 0.816 V (0.889 V at ss_cold) and the pfet has only about 0.82 V of gate drive. Measured alone, the pfet half gave 2416 Ohm and the nfet half 2281 Ohm. Every pass pfet was widened from 16 to 32 fingers of 8 um, which gave 792 Ohm at sf_cold and 282 Ohm at ss_cold_rclow in the same decks, and `signoff sim signoff/firdac.toml trim_switch --corner ss_cold` gave 282 Ohm on the schematic. The core's configuration (signoff/dac_core.toml) now holds trim_gate_switch at sf_cold besides its three locked corners.

**Droop printed as not measured.** At a single cold corner the droop is about 1 mV, and signoff took the lone figure for one that lacks its unit's prefix. The delay-line bench lists droop_mv as printed in its unit.

**Switch headroom at ff_hot_rchigh.** The lowest Vds of a conducting switch is 0.312 V at ff, 1.98 V, 85 C with high resistors, only 12 mV above the 0.3 V of the switch_headroom row, because the high resistors drop the most there while the fast switches need the least Vgs. Longer switches buy little. With L = 0.8, 1.0 and 1.5 um in place of 0.5 um the trim_switch bench gave 0.321, 0.327 and 0.344 V there (`signoff sim benches/crossings.toml trim_switch --corner ff_hot_rchigh --schematic`), because the switch's source sits a body-biased threshold below the tap level and the body effect, not the current density, sets most of that Vgs. Fingers of 1.5 um would not fit the two switch banks under the array (255 fingers at 1.79 um pitch, about 470 um against a 398 um row) and would triple the gate load of the tap buffers, so the switches stay as drawn. benches/switch_edge.sp measures where the switches really stop holding the current. It forces outn down from vdd at all ones and code 64 and gives the lowest switch Vds at which the current into outn stays within 0.01% of its value at the top of the sweep. That edge lies at 0.053 to 0.066 V at every locked and crossed corner, 0.066 V at ff_hot_rchigh (`signoff sim benches/crossings.toml switch_edge --corner tt,ss_cold,ff_hot,ss_cold_high,ss_hot,ff_hot_low,ff_cold_high,ss_cold_rclow,ff_hot_rchigh,sf_cold,fs_cold --schematic`). The row's 0.3 V therefore lies about 0.24 V above the real edge, and the 0.312 V at ff_hot_rchigh keeps about 0.25 V of margin to it. Code 64 is also the untrimmed worst case there. A part at that corner is 14.0% high untrimmed (crossed-corner table above), so the trim lowers its current and its load drop by about 12%, about 56 mV.

## CPU time

The schematic column is from single-threaded `signoff sim` runs of the first cut at tt, on a machine busy with other simulations, so those figures are upper bounds within about 20%. The extracted column is from the whole `signoff run signoff/firdac.toml` in CI's `bash .ci/run` on a clean clone of the final commit of the drawn core, where every bench ran on the merged extraction, each run on one thread with the other runs beside it. It is the wall time of each run, the worst corner where a bench runs at several.

| Bench | Schematic | Extracted core | Budget |
|---|---|---|---|
| step | 60 s | 76 s | 2 min |
| codes | 366 s | 464 s | 9 min |
| residue | 70 s a sample | 84 s a sample, 102 s at most | 1.5 min a sample |
| taps | 2.7 s a sample | 1.6 s a sample | 20 s a sample |
| trim | 3.8 s a supply and temperature point | 4 s a point, 6 s at most | 1 min |
| trim_sweep | 36 s | 51 s | 1 min |
| noise | 3.4 s | 3 s | 30 s |
| trim_switch | 2.6 s | 2 s | |
| clock_gen | 12 s | 14 s | |
| delay_line | 57 s | 48 s | |
| model | 130 s | 207 to 215 s | 10 min |
| mute | 44 s | 78 to 101 s | |
| release (ff_hot only) | 173 s | 242 s | |
| powerup | 3 s | 3 to 6 s | |

The model row is from the CI run of the model's landing. Its schematic figure is the single `signoff sim` at tt, and both are wall times of three transients side by side with the block run beside them. The mute, release and power-up rows come from `signoff sim ... --schematic` at tt (release at ff_hot) and from the final CI run of the mute's landing (see below), which also simulated the drawn loads.

The slowest residue samples run past their 1.5 min budget while the average stays within it. The drawn core costs more in the checks around the benches than in the benches. Each netlist match of the core against its schematic takes netgen 4.5 to 7.5 min on one thread, because the 2928 units in parallel sets are symmetries that it breaks one at a time (see Drawn core). The final CI run of the mute's landing (`bash .ci/run` on a clean clone with an empty HOME, after the Debian packages that the tests use were removed, exit 0) gave these times.

| Step | Time | Where |
|---|---|---|
| packages, unit tests, `make layout` and `make extract` | 41 s | one thread each, before the configurations start |
| DRC, LVS, pex and the loads' row | 5 s | signoff/load.toml |
| held-pattern fault | 80 s | signoff/load.toml, the mute bench at three corners on the core's schematic, clean and patched |
| DRC, LVS, pex and the core's rows | 3.5 min | signoff/dac_core.toml, beside the macro's matches |
| model fault and layout fault | 3.3 min | signoff/dac_core.toml |
| matches of the macro's run | 7.1 min | signoff/firdac.toml, the core's merged netlist and extraction against the schematic |
| benches of the macro's run | 9.7 min | signoff/firdac.toml, on 8 cores |
| crossed-taps fault | 102 s | signoff/firdac.toml, the step bench on the core's schematic, clean and patched |

The whole run took 19.1 min on 8 cores. The three configurations run side by side, so the loads' run and the core's, with their faults, sit under the macro's netlist matches. The CPU time of the whole run was not measured. A first CI run of the same work, while other simulations ran on the machine, took 22.9 min, with 9.7 min in the macro's matches. The CI run of the model's landing took 26.4 min and 155 CPU-min, with 11.8 min in the macro's matches, so netgen's time varies by several minutes from run to run.

**Faults beside the matches.** In the mute's landing the held-pattern fault ran in the loads' configuration and the model fault in the core's, each at three corners. Since every leaf is drawn, the held-pattern fault sits in the delay line's configuration and runs the mute bench at tt only, clean and patched, and the two faults of the top level, the crossed taps and the model fault, sit in the loads' configuration and run their benches at tt only on the schematics. Those two configurations end their own checks in about a minute, so the faults run while netgen compares the core's netlists in the macro's run (see CI time with every leaf drawn).

**Extraction before the runs.** Until the model landed, `make extract` spent 6.4 min in the netgen match of `signoff extract` before either configuration could start. With Magic's own extraction it takes 38 s (see Drawn core).

The previous CI run, of the drawn core's landing, took 29.2 min on 8 cores and 104 CPU-min. The first CI run of the drawn core took 36 min, because the crossed-taps fault reran the step bench on the extraction and so repeated the macro's two matches (644 s). The fault now runs the step bench on the core's schematic. The crossed taps lie outside the core, so the schematic catches them as well.

## CI time with every leaf drawn

**First clean-clone runs.** The first CI run with every leaf drawn (`bash .ci/run` on a clean clone with an empty HOME, after the Debian packages that the tests use were removed) took 39.7 min on 8 cores and ended with exit 2, because the mute bench's leakage point failed (see Delay line and clock generator drawn). The next, with the mute deck mended, passed in 34.6 min and 187 CPU-min (user and system time of the whole machine from /proc/stat over the run), with 85 core-minutes idle. The macro's run waited 12.8 min for its two netlist matches of the core (6.8 and 6.0 min, one after the other), and its benches then took 19.6 min. A whole-macro transient costs about 1.9 s a clock on the drawn blocks (the step deck at tt, 49 clocks, 94.5 s alone). The codes bench played its 288 clocks as one deck of about 10 min a corner, the model bench played the same nine codes again, and the model fault ran the model bench at three corners, clean and patched, after the core's matches, beside the macro's benches.

**What was changed.**
- The codes bench is a command (benches/codes.tcl) that plays the nine codes as three transients side by side, as the model bench does. At tt that took 3 min 17 s (`signoff sim signoff/firdac.toml codes --corner tt`), and gave line_error_pct 0.0293 and 251.67 uA.
- The codes and model benches share those transients at each corner (see Model, Nine codes side by side). That takes nine transients of about 100 clocks off every run, about 30 CPU-min.
- The residue bench reads one frame from clock 21, 29 clocks a sample in place of 48. On one mismatch sample the figure agreed within 0.001 dB with two frames read from clock 32 (the deck's comment gives the figures).
- The faults run at tt only, in the loads' and the delay line's configurations, beside the core's matches (see Faults beside the matches).
- The release rows run in the clock generator's configuration, into the drawn line as `make extract` writes it, beside the core's matches. Their one transient at ff_hot takes about 5 min, and in the macro's run it had been the last run left.
- The configurations that hold no core run at `nice -n 10` (Makefile), so that the core's matches keep a core each.

**What did not help.**
- Solver options on a copy of the step deck at tt on the drawn blocks, which took 94.5 s alone with 4234 time points, 18,989 iterations and 62.6 s of its 81.9 s transient in loading the devices (`rusage all`). `.option trtol=14` and `.option reltol=2e-3` each cut the points to 3293 and the iterations to about 16,000, and moved shape_error_pct from 0.0009 to 0.0031 %FS. `chgtol=1e-13` took 64 s and gave 0.0017 %FS. `abstol=1e-10` left the points and iterations as they were. `method=gear` took 150 s with 7003 points. `bypass=1` solved the operating point without gmin stepping but the reference gate moved during the run, which the fixture refuses. None was adopted, because each either moved the figure or saved no iteration.
- A bench order with the longest runs first. signoff started the macro's runs in the order of the rows that read them, step, codes and the 30 residue samples first, whatever the order of the [[bench]] entries.
- The lower priority did not bring the matches back to their time on an idle machine. Two copies of the macro's first match run at once took 349 and 346 s against 4.0 min alone (the same netgen inputs, copied out of a CI run), so the core's matches in the macro's run and the core's slow each other, and a lower priority of the other runs cannot mend that.

**Final run.** The final CI run of this work (`bash .ci/run` on a clean clone with an empty HOME, after the Debian packages that the tests use were removed, exit 0) took 24.3 min on 8 cores and 137 CPU-min, with 52 core-minutes idle. Every configuration ended with SIGNOFF PASS.

| Step | Time | Where |
|---|---|---|
| packages, unit tests, `make layout` and `make extract` | 1.6 min | before the configurations start |
| clock generator's configuration | 8.3 min | DRC 28 s, LVS and pex 4 s, clock_load 66 s at three corners side by side, release 484 s at ff_hot |
| delay line's configuration | 5.9 min | DRC 33 s, LVS 6 s, line 109 s at three corners side by side, held-pattern fault 237 s (mute at tt, clean and patched) |
| loads' configuration | 6.8 min | DRC 24 s, LVS 2 s, row 3 s, the two faults of the top level 381 s (step and model at tt, clean and patched) |
| core's configuration | 9.0 min | DRC 36 s, LVS and pex 461 s, rows 1 s, layout fault 60 s |
| matches of the macro's run | 11.9 min | the core's merged netlist against its schematic (6.7 min), then its flat extraction (5.2 min) |
| benches of the macro's run | 10.6 min | on 8 cores |

In the macro's benches, each run's wall time with the other runs beside it was: codes 323 to 331 s a corner (three transients each, the three corners at once), step 144 to 164 s, residue 77 s a sample on average and 137 s at most, mute 120 s, delay_line 59 to 68 s, trim_sweep 45 s, clock_gen 19 to 22 s, model 10 to 12 s (the shared transients had ended), trim 3 s a point, and taps, noise, trim_switch and powerup 1 to 4 s each.

A second clean-clone run in the same way, after the macro's benches were grouped again in their configuration and the plots redrawn, exited 0 in 25.0 min and 141 CPU-min, with 11.0 min in the macro's matches and 11.9 min in its benches, and gave the same tables.

The critical path is the macro's two matches, 11.9 min in the first of these runs, and then its benches, which kept the 8 cores busy for most of their 10.6 min. On a host half as fast both would double, to about 48 min, so the CI time still has no room for such a host. The matches are signoff's and take the same time in every configuration that holds the drawn core, and the benches are CPU-bound.

## Macro assembled

layout/firdac.tcl places the four drawn leaves and draws the top level. The core keeps its own origin. The loads sit in the empty corner below the trim block, inside the core's bounding box, turned so that their heads face the output joints of the switch banks, and outp and outn are taken at the heads. The delay line lies under the switch banks with its upper row (taps 11 to 20) next to the lower bank (taps 11 to 20), and the clock generator sits at the line's first stage, level with it, so that the phase lines leave it on metal2 and enter the line at the height where the line runs them. A substrate tap ring surrounds the line and the generator. Every port is on the left edge. The macro is 409.9 um by 718.2 um (0.2944 mm2), against 0.3 mm2.

**Tap straps.** The line's stages stand at 21.8 um while the switch pairs are as wide as their coefficients, so every strap jogs. Taps 11 to 20 leave the upper row on metal3, jog on metal2 in a channel next to the line and land on the lower bank. Taps 1 to 10 leave the lower row on metal4, past the upper row and the lower bank, jog on metal2 in a channel next to the core, and drop through a via stack onto the upper bank. Each strap lands 0.75 um beside its pair's metal3 drain strap, and in each channel the tracks go up in the order of the pads along the line, 1.2 um apart with a vss shield between every two. Three pairs of straps rise within 0.8 um of another's landing, and the script checks that each such strap's track lies below the other's.

**First DRC of the assembly.** The first `signoff run signoff/macro.toml` passed LVS and failed DRC with 28 errors in the kit's KLayout deck and 140 in Magic's rules, "min. m1 spacing 0.14 um", at the landings on the upper bank, two of metal3 spacing and one of metal4 width. A via1 is 0.26 um tall and the switch pairs' gate strips 0.23 um, and the via pads were centred on the strips, so they reached 0.015 um towards the switches' gate contacts. The pads now stand on the strip's edge away from its switch. Two near straps whose pad and landing lie less than 1 um apart (taps 13 and 18) had two metal3 verticals 0.6 um apart and now jog on metal3 as one shape, and din's metal4 corner is square. The second run passed DRC with no error in either deck.

**Coupling between the tap tracks.** The first clean-clone CI run of the assembled macro (c6c5b40, tracks 0.6 um apart without shields) missed model_agreement at ss_cold, 0.2245 %FS against 0.2. The settled codes read 0.197 %FS there against 0.036 in the run before the assembly, the mute step +0.741 mV and the release peak 0.773 mV. The wire file gave 3.4 to 6.2 fF from each tap strap to ground, but up to 9.7 fF between tap k and tapb k and up to 6.8 fF between a tap and its neighbour's complement, from metal2 jogs of up to 100 um side by side at 0.3 um. The chunk of that run's codes deck that plays codes 3 to 5 at ss_cold, rerun by hand, settled code 4 at -0.72 mV with those couplings, +0.23 mV with the same capacitance taken to ground and +0.15 mV with the old typed 25 fF. The tracks now stand 1.2 um apart with a vss shield between every two, joined at both ends to the substrate ring by metal1 bars. The largest coupling left is 2.7 fF, between each tap and its complement where their landings run 1.5 um apart, and a long tap strap now has about 23 fF to ground. All three chunks at ss_cold, rerun by hand on the shielded wire file, gave a line error of 0.093 %FS, and 0.059 %FS with its couplings taken to ground. The settled codes at ss_cold therefore still depend on the tap lines' load, which the shields have brought back within the codes and model rows. The channel grew by 23.4 um.

**Top-level wires.** A hierarchical extraction of the macro gives each level its own wires, but its top level also carries Magic's corrections for the paint it lays over the leaves, as negative capacitors of up to -48 pF on iref and -57 fF on the trim gates. The top level's straps are therefore extracted alone, from a copy of the macro with the leaves taken out (layout/extract.tcl), and layout/wires.tcl writes build/extracted/firdac_wires.spice, which only the benches on the leaves include. With the shielded channel it gives 378 capacitors and 743.2 fF in all, 6.1 to 23.5 fF from a tap strap to ground, against the 25 fF that the schematic used to carry. The file takes each strap's capacitance to the substrate where no other top-level wire lies beside it. The coupling of a strap to the leaves' wiring under it is not in the file and is in the macro's own row only.

**Merged whole macro.** The merge is generalised to any cell and reads the loads' resistors and the antenna diodes (Magic writes a diode's area and perimeter in pm2 and pm, and the merge writes them in um2 and um). On the assembled macro with the shielded channel it merged 2928 units into 28 instances, 4305 transistors into 448 lines, 4 resistors into 3 and 12,754 capacitors into 2575, 20,967.0 fF in and 20,877.8 fF out, in 2.3 s (`make extract`). Every labelled net is kept with its hierarchical name, such as xcore.drain1 and xline.x1.n1, so probes reach the same nodes as on the schematic.

**The macro's configuration.** signoff/macro.toml holds firdac alone, with DRC, LVS of the whole macro against analog/firdac.spice and the schematics of the leaves, Magic's LEF to signoff's lef check, and the step response at tt, ss_cold and ff_hot on the merged extraction. The first run (`signoff run signoff/macro.toml`, before the DRC fixes above) already passed LVS. In the final clean-clone CI run (d765edb) it passed every check in 11.1 min: DRC 45 s, then LVS, the extraction's match and the merged netlist's match side by side (469, 466 and about 470 s), the step at the three corners in about 112 s, and the planted fault in 90 s. The step gave 0.001 %FS at tt, 0.0019 at ss_cold and 0.0008 at ff_hot. The planted fault crosses the straps of taps 6 and 7, and LVS failed on it after `make layout`.

**Idle-channel noise.** At the static mid-scale pattern (taps 1 to 10 high) the reference's noise reaches both outputs alike and cancels. benches/idle_noise.sp gave 1.94 uV at tt, 2.07 uV at ss_cold and 1.85 uV at ff_hot, an SNR of 103.3, 102.7 and 103.7 dB against a 400 mV peak sine, beside the all-ones dynamic range of 95.5, 94.8 and 96.3 dB, on the extracted core and loads in the final CI run. The loads give 1.14 to 1.17 uV of the idle figure. The schematic gave the same 1.9412 uV at tt (`signoff sim signoff/firdac.toml idle_noise --corner tt --schematic`). One corner takes 3 s.

**Plots.** `make plots` (exit 0) redrew doc/plots/step.png and codes.png on the drawn leaves with the extracted top-level wires, with a shape error of 0.001 %FS and a line error of 0.054 %FS at tt, as in the CI run. trim.png and noise.png came out byte for byte the same. `make layout-plot` draws doc/plots/macro.png, the assembled macro with its pins, from its GDS and LEF.

**Antenna areas.** Magic's `lef write` gives each pin's ANTENNAGATEAREA and ANTENNADIFFAREA. It counts each antenna diode's 0.2025 um2 in both figures, so din and mute, which reach only the diffusion of a transmission gate and their diode, show 0.2025 um2 of gate area. signoff runs no antenna rules.

## CI time with the macro assembled

The macro's configuration adds DRC of the whole macro and three matches that contain the core (its LVS, the extraction's match and the merged netlist's), which signoff runs side by side, so it ends before the macro's benches start. The unit tests now run while the layouts are drawn and extracted (Makefile, target test). `make layout` takes about 62 s, 26 s of it for the assembly, and `make extract` about 26 s.

The first clean-clone CI run with the assembled macro (c6c5b40) took 26.75 min and exited 2 on model_agreement at ss_cold (see Macro assembled, Coupling between the tap tracks). The final run (`bash .ci/run` on a clean clone of d765edb with ../shared beside it, CI=true and an empty HOME, after `apt-get remove tcl iverilog verilator gnuplot-nox`) exited 0 in 27.0 min and 173.3 CPU-min, with 38 core-minutes idle. All six configurations ended with SIGNOFF PASS.

| Step | Time | Where |
|---|---|---|
| packages, unit tests beside `make layout` and `make extract` | 1.8 min | before the configurations start |
| core's configuration | 8.9 min | DRC 36 s, LVS and pex 434 s, rows 436 s beside them, layout fault 97 s |
| delay line's configuration | 9.4 min | DRC 63 s, LVS 14 s, line 191 s, held-pattern fault 379 s |
| loads' configuration | 10.2 min | DRC 51 s, LVS 1 s, row 3 s, the two faults of the top level 566 s |
| clock generator's configuration | 11.1 min | DRC 57 s, LVS and pex 4 s, clock_load and release 671 s |
| assembled macro's configuration | 11.1 min | DRC 45 s, three matches side by side about 470 s, step 112 s, layout fault 90 s |
| matches of the macro's sign-off run (signoff/firdac.toml) | 12.9 min | the core's merged netlist against its schematic, then its flat extraction |
| benches of the macro's sign-off run | 12.3 min | on 8 cores |

In the macro's sign-off benches each run took, with the others beside it: codes 383 to 397 s a corner, step 167 to 218 s, mute 118 to 126 s, residue 66 to 146 s a sample (2759 s for the 30), delay_line 59 to 62 s, trim_sweep 42 to 50 s, clock_gen 14 to 19 s, model 7 to 12 s (the shared transients had ended), and trim, taps, noise, idle_noise, powerup and trim_switch 1 to 4 s each.

The critical path is still the macro's sign-off run, 12.9 min of netlist matches and 12.3 min of benches. The core's and the assembled macro's configurations ran their own matches beside it in those 12.9 min, against 11.9 min in the run before the assembly, when only the core's did. On a host half as fast both parts would double, to about 52 min, so the CI time has no room for such a host.

## Cheaper whole-macro benches

The whole-macro benches of signoff/firdac.toml were measured and made cheaper without moving their figures beyond a stated tolerance. The step and codes decks give the same waves as before. The mute bench solves its transient with KLU, and the residue bench resumes 50% frames from the muted line instead of flushing the line for 21 clocks. The codes bench still plays three chunks of three codes, because nine runs of one code moved the ss_cold figures.

**How the figures were taken.** Every run was made on this 8-core machine with at most three ngspice processes at once, each on one thread. The runs before the changes were `signoff sim signoff/firdac.toml step mute residue -j 3 --out build/signoff/citime_base` and `signoff sim signoff/firdac.toml codes model -j 1 --out build/signoff/citime_codes_base`, on 1a5f386 as committed for every file that these benches read. The runs after them were `signoff sim signoff/firdac.toml step mute residue -j 3 --out build/signoff/citime_after` and `signoff sim signoff/firdac.toml codes model -j 1 --out build/signoff/citime_codes_after` (nine runs of one code), on 1a5f386 with the changes of this entry in the working tree. The final working state, which cb39d7a holds for every file that these benches read, was checked with `signoff sim signoff/firdac.toml step codes model mute residue -j 2 --out build/signoff/citime_final`. A deck "rerun by hand" is a copy of a run folder's run.sp, whose includes signoff has inlined, with `rusage all` at the end of its last control block, run with SPICE_USERINIT_DIR set to that run's spice folder, with the bench's figure script then run on the copy. Such a copy of an unchanged deck gave the same waves byte for byte as signoff's run. A codes chunk rerun by hand is the chunk's deck from the run's shared_runs folder with the same line added, and with benches/include/macro.sp as at 1a5f386 where the deck was written before the changes. CPU seconds are the user time of each ngspice process (/usr/bin/time). For the first run above they were sampled from /proc every 2 s instead. Other netgen and ngspice runs shared the machine for most of the day (load average 6 to 11), and it was nearly idle for about an hour, so CPU seconds from different hours differ by up to a third. The counts of time points and iterations do not depend on the load, and the rows marked "side by side" below ran in the same few minutes.

**Where a whole-macro transient spends its time.** Each deck below was rerun by hand at tt from the runs before the changes. The load, factor and solve shares are ngspice's matrix times against its total analysis time.

| Deck | Clocks | Time points | Accepted | Rejected | Accepted a clock | Iterations an accepted point | Operating point iterations | Load | Factor | Solve | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| step | 49 | 4181 | 3537 | 644 (15.4%) | 72 | 5.35 | 2720 (two) | 77% | 11% | 2.4% | 117 s |
| codes chunk 3 to 5 | 96 | 8744 | 7355 | 1389 (15.9%) | 77 | 5.30 | 2720 (two) | 76% | 11% | 2.4% | 226 s |
| residue, sample 1 | 29 | 2695 | 2286 | 409 (15.2%) | 79 | 5.23 | 2528 (two) | 77% | 11% | 2.3% | 80 s |
| mute | 53 (40 clocked) | 4055 | 3465 | 590 (14.6%) | 65 | 4.94 | 431 (three) | 56% | 28% | 8.7% | 153 s |

Three quarters of the time goes into loading the devices, about 5 ms an iteration. The rejected points are all rejections of the truncation error. `.option itl4=30` gave the same 644 rejections and the same samples, so no point was rejected for a Newton iteration that did not converge. The unmuted operating point fails plain Newton and dynamic gmin stepping and then converges by true gmin stepping in about 1360 iterations and 5 s. The fixture solves it twice, in its own `op` and at the start of `run`. The mute deck, on the default solver, spends 28% of its time in factoring and 8.7% in solving, against 11% and 2.4% with KLU in the other decks.

**Solver and step options on the step deck.** Each setting was added to a copy of the step deck at tt of build/signoff/citime_base and rerun by hand. The reference is the same deck with `.option trtol=1`. The rows ran three at a time at different hours, so their CPU seconds compare only roughly.

| Setting | Time points | Transient iterations | CPU | shape_error_pct | Largest sample against trtol=1 |
|---|---|---|---|---|---|
| as it is | 4181 | 18910 | 117 s | 0.000963 (printed 0.0010) | 4.0 uV |
| `trtol=1` | 10272 | 38989 | 204 s | 0.000877 | |
| `noopiter` | 4181 | 18910 | 113 s | 0.000963 | 4.0 uV (the same samples) |
| `itl4=30` | 4181 | 18910 | 114 s | 0.000963 | 4.0 uV (the same samples) |
| `trtol=8` | 4051 | 18223 | 108 s | 0.001455 | 10.1 uV |
| `trtol=10` | 3575 | 17038 | 104 s | 0.001577 | 9.1 uV |
| `chgtol=1e-13` | 2894 | 15295 | 94 s | 0.001472 | 9.3 uV |
| `reltol=2e-3` | 3254 | 15733 | 92 s | 0.005270 | 40.7 uV |
| `method=gear` | 6864 | 27933 | 159 s | 0.001324 | 7.1 uV |
| maximum step 20 ns | 4120 | 18798 | 112 s | 0.000938 | 3.9 uV |
| maximum step 5 ns | 4387 | 19537 | 110 s | 0.000931 | 4.3 uV |
| `bypass=1` | | | | stopped, "the reference gate moved during the run" | |

The deck as it is lies within 4 uV of the tight reference. Every setting that saves more than a few percent of the iterations doubles that distance or more and moves the printed figure from 0.0010 to between 0.0015 and 0.0053 %FS, and `method=gear` takes 48% more iterations and gives 0.0013 %FS, so none was adopted. A maximum step of 20 ns saves 0.6% of the iterations and moves the printed figure to 0.0009. `noopiter` saves only the 202 iterations of the failing plain Newton attempts. The operating point alone, solved with `gminsteps` of 5, 10 or 20 (gmin stepping of the older kind, which failed and fell back to source stepping), with `noopiter gminsteps=10`, or with `gminsteps=0` (source stepping only), took 1910, 1967, 1984, 1866 and 1708 iterations against the default's 1360, for the same solution to nine digits.

**KLU for the mute transient.** The mute deck keeps the default solver because KLU failed its operating point with the reference stopped (see Delay line and clock generator drawn, Leakage point without the reference). Both of its operating points still use the default solver, and the deck now sets `option klu` in its control block just before `run`, whose own operating point has the reference on and converges with KLU. Rerun by hand at tt, it took the same 4055 points and 17,124 transient iterations, its factor time fell from 48.7 to 13.1 s and its solve time from 15.1 to 2.8 s, and the figures were the same to six digits. Side by side at tt it took 85 s against 122 s. On the schematics (`signoff sim signoff/firdac.toml mute --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/signoff/citime_mute_schematic`, as the held-pattern fault runs it at tt) the figures were the same to six digits as those of the same decks rerun by hand without `option klu`, in 52 to 66 s against 88 to 97 s.

| Corner | step_mv before | after | release_peak_mv before | after | idd_ua before | after | leak_ua before | after | CPU before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.204128 | 0.204128 | 0.213109 | 0.213109 | 227.507 | 227.507 | 0.024978 | 0.024978 | 140 s | 95 s |
| ss_cold | 0.148832 | 0.148831 | 0.155430 | 0.155429 | 227.294 | 227.294 | 0.006173 | 0.006173 | 139 s | 92 s |
| ff_hot | 0.045013 | 0.045013 | 0.047251 | 0.047156 | 231.949 | 231.949 | 4.249270 | 4.249270 | 137 s | 90 s |

The figures are given to six digits from the runs' waves (build/signoff/citime_base and citime_after). The release peak at ff_hot moved by 0.1 uV, against a tolerance of 2 uV, and its printed figure went from 0.0473 to 0.0472 mV because it lay on a rounding boundary.

**KLU for the clock generator's decks.** Not adopted. The release and clock_load decks run with `.option trtol=1` on the default solver. With `.option klu` the release deck at ff_hot gave a gap of 0.7838 to 0.8352 ns against 0.7838 to 0.8354 ns, in 293 s against 349 s at a different hour, and clock_load at tt gave 1.2270 and 1.2495 ns against 1.2253 and 1.2454 ns, in 18 s against 20 s (copies of the decks of `signoff sim signoff/clock_gen.toml release clock_load -j 2 --out build/signoff/citime_clock_base`). The solver's rounding moves the step sequence of these decks and so their figures, and both run beside the core's netlist matches, off the critical path.

**Residue resumed from the muted line.** The residue deck used to flush the line for 21 clocks from the unmuted operating point and read the frame after. Muted, the line already holds the state of 50% frames after their second one, which is the pattern that the mute pulls hold (see Mute). The deck now starts muted, releases mute at 10 ns while clk is low, 20 ns before the first rising edge, resumes the stream with two ones, and reads one frame from clock 12. The muted operating point converges by dynamic gmin stepping in about 200 iterations. Sample 1 rerun by hand took 8658 iterations against 14,477, and side by side 32 s against 65 s. The 30 mismatch samples at tt took 1406 CPU-s against 2249 CPU-s in the runs before and after.

| Sample | carrier_dbfs before | after | Change (dB) | CPU before | CPU after |
|---|---|---|---|---|---|
| 1 | -54.712 | -54.701 | +0.011 | 72 s | 48 s |
| 2 | -55.684 | -55.675 | +0.009 | 66 s | 47 s |
| 3 | -54.739 | -54.724 | +0.015 | 74 s | 48 s |
| 4 | -55.026 | -55.031 | -0.005 | 63 s | 47 s |
| 5 | -54.068 | -54.030 | +0.038 | 64 s | 48 s |
| 6 | -52.897 | -52.871 | +0.025 | 65 s | 46 s |
| 7 | -53.766 | -53.750 | +0.017 | 76 s | 49 s |
| 8 | -54.755 | -54.670 | +0.085 | 83 s | 48 s |
| 9 | -53.435 | -53.424 | +0.011 | 80 s | 48 s |
| 10 | -56.176 | -56.172 | +0.004 | 76 s | 51 s |
| 11 | -54.251 | -54.231 | +0.019 | 76 s | 48 s |
| 12 | -53.518 | -53.502 | +0.016 | 72 s | 50 s |
| 13 | -54.496 | -54.473 | +0.023 | 81 s | 52 s |
| 14 | -54.264 | -54.239 | +0.025 | 78 s | 48 s |
| 15 | -56.539 | -56.516 | +0.024 | 76 s | 47 s |
| 16 | -54.002 | -54.001 | +0.001 | 84 s | 45 s |
| 17 | -54.998 | -54.982 | +0.016 | 74 s | 48 s |
| 18 | -53.825 | -53.811 | +0.015 | 79 s | 47 s |
| 19 | -53.880 | -53.853 | +0.027 | 82 s | 40 s |
| 20 | -53.809 | -53.796 | +0.013 | 75 s | 41 s |
| 21 | -54.641 | -54.651 | -0.010 | 77 s | 46 s |
| 22 | -54.276 | -54.285 | -0.009 | 79 s | 41 s |
| 23 | -53.046 | -53.034 | +0.012 | 79 s | 42 s |
| 24 | -55.333 | -55.353 | -0.020 | 78 s | 44 s |
| 25 | -53.856 | -53.831 | +0.024 | 76 s | 47 s |
| 26 | -54.894 | -54.701 | +0.193 | 75 s | 46 s |
| 27 | -54.338 | -54.317 | +0.021 | 77 s | 48 s |
| 28 | -55.384 | -55.409 | -0.025 | 74 s | 52 s |
| 29 | -53.714 | -53.867 | -0.152 | 70 s | 48 s |
| 30 | -54.482 | -54.482 | -0.000 | 71 s | 47 s |

The row's figure, the highest sample, went from -52.897 to -52.871 dBFS (sample 6 in both runs). Every sample stayed within the tolerance of 0.2 dB, but samples 26 and 29 came close, so sample 26 was studied further. On one run the figure moves in steps of about 0.2 dB as the window moves. In a copy of the new deck run to clock 52, the frames read from clocks 7 to 12 gave -54.67 to -54.70 dBFS, from clocks 13 to 40 -54.87 to -54.89 dBFS and from clocks 41 to 44 -54.84 dBFS. With `.option trtol=1` the frames of the new deck from clocks 4 to 12 gave -56.55 to -56.59 dBFS and the old deck -56.53 dBFS. So the two starts agree within 0.05 dB once the step control is tight, the new deck has settled by clock 4, and the spread between them at the default tolerance is the step control's own. The default tolerance reads the carrier about 1.7 dB high, on the safe side of the -40 dBFS limit.

Sample 1 and sample 6, rerun by hand with the window from clock 8, 12 and 16, gave -54.747, -54.701 and -54.711 dBFS and -52.871, -52.871 and -52.878 dBFS, against -54.712 and -52.897 dBFS before. Clock 12 was kept.

**Mute source in each deck.** The mute source and its 200 Ohm moved out of benches/include/macro.sp into each deck that includes it: benches/include/step.sp, benches/residue.sp and the codes decks that benches/macro_runs.tcl writes. The step waves at tt, ss_cold and ff_hot after the move were the same byte for byte as before (build/signoff/citime_base against citime_after), and so were the waves of all nine codes chunks at the three corners, rerun by hand with the new decks against the run before the changes. tests/macro_runs_test.tcl now checks that the chunks play every code once and in order, and that their decks drive mute low and stop after their codes.

**Nine codes in nine runs.** Not adopted. Each code ran as its own transient of 32 clocks from the operating point, beside the others (`signoff sim signoff/firdac.toml codes model -j 1 --out build/signoff/citime_codes_after`).

| Corner | line_error_pct before | nine runs | error_pct before | nine runs | idd_ua before | nine runs |
|---|---|---|---|---|---|---|
| tt | 0.054041 | 0.053562 | 0.0586 | 0.0584 | 251.124 | 251.418 |
| ss_cold | 0.093028 | 0.087896 | 0.1082 | 0.0988 | 248.406 | 248.608 |
| ff_hot | 0.035838 | 0.036076 | 0.0360 | 0.0360 | 259.465 | 259.095 |

Codes 0, 3 and 6, which open their chunks, gave the same levels. The others moved by up to 26 uV at tt, 75 uV at ss_cold (code 7) and 10 uV at ff_hot, and at ss_cold the line error moved by 0.0051 %FS, against a tolerance of 0.002 %FS. The settled levels depend on the step control more than that. Code 2 at tt, played for 96 clocks from the operating point, read -199.901 mV in the frame from clock 24 and -199.874 mV in every frame from clock 32 on, because the frame from clock 24 holds one clock whose falling edge lay 1.7 to 2.8 mV off for about 20 ns. With `.option trtol=1` the same frame read -199.720 mV. A split that changes what comes before a code therefore moves its level by tens of microvolts whichever way it is split. At tt the nine runs took 140,160 iterations and 25,805 points against 123,232 and 25,705 for the three chunks, 14% more iterations for the six extra pairs of operating points, and 612 CPU-s against 606 CPU-s within the same hour. The longest run would fall from one chunk of 96 clocks (about 200 CPU-s) to one code of 32 clocks (about 70 CPU-s). The benches of the macro's run keep the 8 cores busy for their whole stretch (see CI time with the macro assembled), so that stretch ends when the work ends, not when the longest run ends, and the split would only add work.

**CPU seconds of each bench.** From the runs before and after the changes, named above, at the load that each met.

| Bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| step | 110 s | 113 s | 105 s | 103 s | 97 s | 97 s |
| codes (three chunks) | 654 s | unchanged decks | 625 s | unchanged decks | 627 s | unchanged decks |
| model, block deck | 10.9 s | 8.9 s | 9.3 s | 8.9 s | 7.0 s | 6.4 s |
| mute | 140 s | 95 s | 139 s | 92 s | 137 s | 90 s |
| residue, 30 samples | 2249 s | 1406 s | | | | |

The step and codes decks are unchanged but for the place of the mute source, so their cost is the same. The final run (`signoff sim signoff/firdac.toml step codes model mute residue -j 2 --out build/signoff/citime_final`) gave the figures of the runs before the changes for step, codes and model, with their waves the same byte for byte, and those of the runs after them for mute and residue, again byte for byte. It took step 84, 94 and 86 s, codes 516, 433 and 453 s, model's block deck 8.2, 8.7 and 5.5 s and mute 91, 91 and 84 s at tt, ss_cold and ff_hot, and 1215 s for the 30 residue samples, which shows how much the load moves the CPU seconds of the same decks. The macro's four transient benches took 4885 CPU-s before and about 3903 CPU-s after, 16 CPU-min less. On 8 cores that should shorten the benches of the macro's run by about 2 min, which a CI run has yet to show.

## Second channel

The slices are written by analog/slices.tcl into analog/slices.spice: 44 delay stages, one slice_tails block and the dummy stage load after stage 44. Tap k's tail is three series segments of c(k) parallel 0.5/20 um fingers, written as three device lines with m and mult set to c(k). The writer stops unless the coefficients sum to 2550, are symmetric and hold 1275 units high in the muted pattern. Every switch carries the first channel's current per square, one 0.42/0.5 um finger per five units. The tails of 10, 15, 60 and 85 units are whole numbers of such fingers and keep L = 0.5 um. Every other tail gets one finger more, lengthened on the 5 nm grid so that the density stays within 0.5%, from 0.510 um at the 44- and 88-unit taps to 0.835 um at the 3- and 6-unit taps. Every new size gave an operating point through the kit's combined models at tt, ss_cold and ff_hot.

The second channel's transients run on the core with the first channel's taps held at 1 to 10 high, one clock generator, the slices and stereo_load (benches/include/channel2.sp and channel2_dut.sp). Its static rows run on the core and slice_tails with every tap on a source (benches/include/stereo_static.sp). slice_tails is no cell of the configuration, so the static decks include analog/slices.spice themselves.

**Schematic core in the stereo run.** The stereo configuration simulates the core from its schematic, so that it adds no netlist match of the core. The first channel's taps stand still in the second channel's benches, and before the slices' estimated wiring was added, codes2 at ss_cold and ff_hot gave 0.0407 and 0.0146 %FS and 444.44 and 458.04 uA on the schematic core (`make stereo-corners` at that state) as on the core's merged extraction (`signoff sim signoff/firdac_stereo.toml step2 codes2 --corner ss_cold,ff_hot -j 1` with the core's extracted key).

**Tail drains.** With every tap of both channels high, the first channel's drains sat at 977.5 mV at tt, 771.0 mV at ss_cold and 1199.4 mV at ff_hot. The slices' drains on 0.5 um switches sat at the same potentials, and the lengthened switches sat higher, most at the 0.835 um switches of taps 1, 2, 43 and 44 (+20.5, +29.2 and +15.0 mV at the three corners). These come from an operating point of both channels' tails and switches into stereo_load on the core's merged extraction, with the taps on sources, outside the configuration, on the working tree before cb39d7a. The row tail_drain_match holds the largest difference at 50 mV, and the CI run of 3d1f0ac gave 16.38 to 27.53 mV.

**Line state after the operating point.** The slices' master nodes are undriven at the operating point, and leakage leaves them near 0.81 V at ss_cold, 0.08 to 0.58 V at ff_hot and 0.85 to 0.90 V at tt. The line therefore does not start holding ones, as the first channel's does, and at tt the stage inverters conduct and the supply reads 1.19 mA at the operating point. These were read in the step2 runs of `signoff sim signoff/firdac_stereo.toml step2 --corner tt` and `signoff sim signoff/firdac_stereo.toml step2 codes2 --corner ss_cold,ff_hot -j 1` on the working tree before cb39d7a. Every bench of the second channel flushes the line for 48 clocks, which clears it at every corner.

**Known answers at the 20-tap timing.** The step and codes scripts scale each error to the measured step or endpoint span, as the first channel's do. On an ideal 44-tap wave a step after 24 clocks of zeros into a line of ones reads 52.94 %FS, and five codes of 32 clocks, each on its own line, read 4.657 %FS. The tests hold those readings, and the scripts refuse both timings. Against the ideal full scale, the 24-clock step reads 43.1 %FS, and the nine codes played one after another from a line of zeros give 1.41 %FS.

**Residue from tap currents.** The tap_residue bench solves 46 operating points, all ones and all zeros for the swing and then each tap alone, whose current is read in outn2. The figure script passes those currents through a 50% stream of 8-clock frames and takes the 1.536 MHz component of the output held for each clock, against a 400 mV sine scaled by the measured swing. The ideal 44 coefficients give -68.36 dBFS and the first channel's 20 give -54.38 dBFS. The clock samples alone, without the hold, give -68.13 and -54.15 dBFS, 0.22 dB higher (sin(pi/8)/(pi/8)). The held figure is kept, because the residue transient measures the held output too. outn2 carries 0.86 to 1.2 nA at all zeros at every corner, 0.4% of tap 1. Read into every tap, it moved the nominal residue at tt from -68.38 to -68.03 dBFS, so the script takes the all-zeros reading off each tap. These nominal figures come from `signoff sim signoff/firdac_stereo.toml tap_residue --corner tt,ss_cold,ff_hot --samples 0 -j 1` on the working tree before cb39d7a, and the ideal ones from the figure script's tests.

**Two-channel trim.** trim/trim.tcl takes `-channels 2` and then reads ones2 and zeros2 beside code, ones and zeros. It trims the mean of the two swings and stops when a channel's reading is missing, or when a reading of a second channel appears on a mono part. A part whose channels swing 0.848 V and 0.832 V at code 64 gets code 80, where either channel alone would give 83 or 77 (a case of tests/trim_test.tcl).

**Gain match without the source offset.** Both gain rows and trim2 return the slices' tails to vss with no offset from the core's source rails, because the redrawn source return that computes that offset is not built. Their figures hold the match of the devices and the loads alone, and signoff/pending says so.

**Crosstalk read on a held gate line.** The first crosstalk bench held the gate line at its operating point with a source and read the mean current that the playing taps kicked into it, resampled on a 0.5 ns step. In `signoff sim signoff/firdac_stereo.toml stereo --corner tt` on the working tree before cb39d7a it gave 42.7 nA at 4/8 against under 6 nA at 0/8 and 8/8, 0.17 %FS against the 0.01 %FS row. The gate line is capacitive, so with periodic terminal voltages its mean current must be zero, and the 42.7 nA was the resampling, which misses most of the charge of the narrow spikes. The bench now leaves the gate line free and reads the other channel's all-ones output over the last frame, with the currents written at the simulator's own points. The gate line settles with a time constant of about 3.5 us on the mono core (a pole near 45 kHz in an AC run of its impedance, 6.4 kOhm at DC), and the run is far shorter, so the figure holds the ripple that the other channel's tails see at once, and not the slow part of the shift through M_ref, which works against it because M_ref and the tails share one geometry.

**Stereo supply current.** Each crosstalk run at 4/8 draws the current of the one channel that plays and the tails of both, which draw the same current at every code. The bench reads the tails' current in a 0 V source in the loads' supply, and gives the stereo macro's current as both runs' vdd currents less the tails once, plus the reference. A first version took the tails from the operating point, where the slices' undriven stages drew 1.2 mA. The first bench ran the whole stereo macro, and its run at 4/8 on both channels drew 471.2 uA. The split runs of the same netlists at tt give 470.9 uA (429.0 and 421.9 uA at the vdd pin, 405.0 uA in the tails). The six whole-stereo runs of 64 clocks took 51.8 CPU-min with signoff's netlist matches of the core, and the six split runs of 40 and 64 clocks took 18.8 CPU-min.

**Release into the slices.** The release bench into the slices first held the core and the loads beside the generator, and one run at ff_hot (`signoff sim signoff/firdac_stereo.toml release2 --corner ff_hot`, before cb39d7a) took about 17 CPU-min. The phase lines see only the stages' gates, so the deck now holds the tails off and the outputs at vdd without the core, and the run took about 12 CPU-min, and 16.3 CPU-min once the slices carried their estimated wiring (`signoff sim signoff/firdac_stereo.toml release2 --corner ff_hot`, before cb39d7a). The wiring also narrowed the gap at ff_hot from 0.8365 to 0.6229 ns, against the row's 0.5 ns.

## CI time with the second channel

**First CI run of the second channel.** `bash .ci/run` on a clean clone of cb39d7a, with ../shared beside it, CI=true and an empty HOME, after `apt-get remove tcl iverilog verilator gnuplot-nox`, exited 2 in 36.5 min and 277.6 CPU-min, with 14 core-minutes idle. Another `signoff sim` of the macro's step, codes, model, mute and residue benches (2 runs at a time) shared the machine for its first 15 min or so. The five mono configurations ended with SIGNOFF PASS, and firdac_stereo with SIGNOFF FAIL, for two causes.

- The configuration was of kind analog, which fails every row on a block with no layout, so twelve rows failed with "no layout yet; met on the schematic". A configuration whose blocks are still schematics is of kind models, as the macro's sign-off run was before its leaves were drawn, so firdac_stereo.toml is now of kind models with no Liberty view.
- The stereo run had full priority, and its many transients shared the 8 cores with the core's netlist matches and the other runs (load average about 32). codes2 at tt did not end within its 12-minute budget, and release2 at ff_hot did not end within ngspice's 30-minute time-out, after 13 CPU-min in 27 min of wall time. The stereo run now has the lower priority of the runs that hold no core's extraction, its benches have budgets of 30 min, and patience = 3 triples every time-out.

The rows that did run gave the figures of the working runs within their last digit. step2 read 0.0002 %FS at every corner, mute_step2 -0.1597 mV and mute_release2 0.1666 mV at tt, crosstalk 0.00029 %FS and the stereo supply current 488.22 uA at tt, stereo_powerup_settling 68.59 to 70.53 us, dynamic_range2 95.05 to 96.63 dB, tail_drain_match 16.38 to 27.53 mV, gain_match -0.4214 to +0.3138% over the 30 samples and +0.0003 to +0.0009% at the corners, carrier_residue2 -74.3 to -63.9 dBFS and trim2 -0.3278 to +0.2927%. The planted fault crossed_slice passed in 21 s.

**Final CI run.** `bash .ci/run` on a clean clone of 3d1f0ac, set up as above with nothing else running, exited 0 in 36.2 min and 222.8 CPU-min, with 66.5 core-minutes idle. All seven configurations ended with SIGNOFF PASS. CI's aim of 30 minutes is missed, and signoff/pending says so.

| Configuration | Ended after | Where its time went |
|---|---|---|
| packages, unit tests beside `make layout` and `make extract` | 1.5 min | |
| dac_core | 9.0 min | DRC, LVS and pex of the core, rows, layout fault |
| macro | 11.2 min | DRC, three matches that hold the core, macro_step, layout fault |
| firdac | 23.0 min | two matches of the core, then the macro's benches |
| delay_line | 23.0 min | DRC, LVS, line, held-pattern fault (lower priority) |
| load | 25.9 min | DRC, LVS, row, the two faults of the top level (lower priority) |
| clock_gen | 27.4 min | DRC, LVS, clock_load and release (lower priority) |
| firdac_stereo | 36.1 min | the second channel's benches (lower priority), ended by release2 at ff_hot |

The macro's sign-off run, which was the critical path, ended 4 min earlier than in the run of d765edb, because its mute and residue benches are cheaper. The stereo run's benches started at once, but at the lower priority they got little of the machine while the core's matches and the macro's benches ran. release2 at ff_hot, one 117-clock run with `.option trtol=1` on the 45-stage line, started at 1.5 min and ended last, alone for its last 8.7 min, which left 66.5 core-minutes idle. Run at once with the full machine, the second channel's benches are about 100 CPU-min: step2 about 6 CPU-min a corner, codes2 19.5 at tt, mute2 4, release2 16 to 19, stereo 14.7, the 30 samples of tap_residue 14, trim2 4 and gain_match 2, and the rest 1 or 2. A 44-stage line costs 2.3 times the mono macro's line a clock, because the slices hold about 1150 devices against the mono macro's 480, and every bench of the second channel plays at least 48 clocks more.

The whole run took 222.8 CPU-min, so on 8 cores (240 core-minutes in 30 minutes) it can end within 30 minutes only if nearly every core is busy from start to end. The other six configurations had ended at 27.4 min. Ways to bring it back are to start the release run of the slices at full priority ahead of the rest, to read the 44 tail currents of the residue in one operating point instead of 46, and to draw and merge the slices, after which their extraction replaces the schematic line in every second-channel bench.

**Second channel's codes and mute at the corners.** `make stereo-corners` on 3d1f0ac with the documents of this entry in the working tree ran codes2 and mute2 at ss_cold and ff_hot (build/stereo_corners/log, exit 0). codes2 read 0.037 %FS at ss_cold and 0.023 %FS at ff_hot (at most 0.3), with 460.45 and 478.38 uA at 4/8. mute2 read steps of -0.3328 and -0.1413 mV (within ±1 mV) and release peaks of 0.3471 and 0.1474 mV (at most 1 mV). CI holds these rows at tt.
