Design review
=============

The architecture was reviewed before design work started, against the specification and the kit's model files, by reading and hand calculation. Each finding below was shown with a failing case, and the plan was changed for each. A second reading of the plan later added S1. The last column names the bench, test or planted fault that now covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Tails drawn as 2.1 um fingers against 0.42 um reference units. The kit trims every finger edge by a corner-dependent amount and shifts the threshold with width, and the two widths fall in different model bins. The mirror ratio moves by about +11% at ss and -9% at ff, which puts the trim code outside 0 to 127 at the corners and breaks the model's trim law.
     - serious
     - Every mirror device is one identical unit of three 0.42/20 um fingers in series. A tap of coefficient c holds 5c units.
     - ``trim`` and ``trim_sweep`` at every corner
   * - R2
     - Reference noise reaches the output with a power gain of 64, and the kit's flicker current falls as 1/L squared. With 20 um units the noise is about 10 uV and the dynamic range 88.9 dB at tt.
     - serious
     - Units of L = 60 um (three fingers in series), about 4.8 uV and 95 dB at tt.
     - ``noise`` at every corner
   * - R3
     - A flat extraction of the drawn core gives about 9000 devices, and a whole-macro transient on it cannot finish in CI.
     - serious
     - The core is signed off on a C-only extraction with each tap's units merged into one stack. Circuit faults aim at the DC benches.
     - the CI time of every landing since the core was drawn, and the CPU time of each bench on the extracted core in the design notes
   * - R4
     - A taps bench with all ones measures the sum of the tails, so the smallest coefficient's mismatch is hidden.
     - serious
     - Tap 1 is set alone and its current is read by a 0 V source between the core's outn pin and its load.
     - ``taps`` (coefficient_sigma)
   * - R5
     - With 28 clocks per code and duty changes on frame boundaries, the last taps still hold the old code in the averaged frame, a line error of 0.343% of full scale.
     - serious
     - Each code runs 32 clocks (four frames) and the last frame is averaged.
     - ``codes`` and the figure script's tests
   * - R6
     - The reference gate line holds about 600 pF and settles in about 50 us, so a deck that ramps the supply reads tails below their current.
     - moderate
     - Every transient starts from the DC operating point and stops with an error when the reference gate at the start or end of the run differs from it by more than 1 mV.
     - ``step``, ``codes``, ``residue``
   * - R7
     - A trim formula fixed at code 64 returns code 120 for readings taken at code 0 on a part that needs code 44.
     - moderate
     - The procedure uses the code line of the readings file and fails when it is missing or repeated.
     - trim procedure tests ``read_at_code0`` and ``read_at_code127``
   * - R8
     - With 252 base units the range is 20.13%, and the Vds of the reference and the tails takes 0.05 to 0.1 points from it.
     - moderate
     - 251 base units (20.19%, step 0.398%), the step normalised to the smaller swing.
     - ``trim_sweep`` (trim_range, trim_step)
   * - R9
     - A 10 kOhm gate switch on the MSB trim unit adds 1.2 to 1.4 uV of noise.
     - moderate
     - Gate switches under 1 kOhm at ss_cold.
     - ``trim_switch`` (project row trim_gate_switch) and ``noise``
   * - R10
     - If ph1b lags ph1 by an inverter that drives 20 gates, the real conduction gap of the transmission gates is near zero while ph1 and ph2 alone show 0.5 ns.
     - moderate
     - The gap is measured between the conduction windows of both device polarities.
     - ``clock_gen`` (project row clock_gap) at every corner and the figure script's tests
   * - S1
     - The trim span is off centre. A typical part with exactly 2 kOhm loads needs 318.75 units (code 67.75), so the span of 251 to 378 units reaches -21.3% and +18.6% about it. A part whose swing is 20% high needs code 131.5 and cannot be trimmed, while trim_range still reads 20.19% because it is taken about the span's own middle.
     - serious
     - The loads are drawn about 1.4% under 2 kOhm so that a typical part needs about 314 units and the span reaches 20% both ways about 800 mV.
     - ``trim_sweep`` (project rows trim_reach_low and trim_reach_high at tt) and trim procedure tests ``part_high_20pct`` and ``part_low_20pct``

Layout, extraction and model
----------------------------

The layout, extraction and model parts of the plan were reviewed once more against the specification, the plan, the first-cut netlists and the sign-off tool's manual, with throwaway Magic layouts and two short transients to measure the cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Magic writes every finger as its own device. Merging only the mirror units leaves 1020 switch fingers and 112 pass-pfet fingers as single lines, and a whole-macro transient with the 40 switch lines split took 2.8 times as long (22.8 s against 8.2 s), which puts the residue's 30 samples past the CI budget. With the layout key alone, signoff simulates the flat netlist of about 10,600 devices.
     - serious
     - The merged extraction also folds every set of identical parallel devices into one line with m and mult, and dac_core gets both its layout and its extracted key.
     - ``tests/merge_test.tcl``, and the CPU time of every bench on the extracted core in the design notes
   * - L2
     - Trim units spread through rows whose poly strips are the gate line cannot get gates of their own, because a side contact to a cut strip needs about 0.75 um of diffusion gap where the unit pitch leaves 0.3 to 0.5 um. Dummies gated by vss inside those rows have the same problem.
     - serious
     - The trim units sit in rows of their own, symmetric about the centre, with the poly cut per bit group and contacted at the group ends. Dummies take whole rows or sit on the gate-line strip with drain and source on vss, and the schematic shows them the same way.
     - DRC and LVS of ``signoff/dac_core.toml``, ``trim_sweep`` on the extracted core
   * - L3
     - Once dac_core simulates its extraction, a planted fault that patches ``analog/dac_core.spice`` changes nothing that is simulated and breaks the match with the extraction, so it is no catch.
     - serious
     - The crossed-taps fault is planted in the top level, which stays schematic.
     - the fault ``swapped_taps`` of ``signoff/load.toml`` (step_typical)
   * - L4
     - The model reads its tap currents, trim law and load from block runs of the same netlist, so a fault inside dac_core or load moves the model with the transistors.
     - serious
     - The model fault is planted where the block runs do not look, at the pins of the core in the top level.
     - the fault ``inverted_tap1`` of ``signoff/load.toml`` (tap 1 and its complement crossed at the core's pins in the top level), which the model bench catches through ``model_agreement``
   * - L5
     - Benches probe xdut.drain1 to drain20 and drive xdut.gate6, and Magic names unlabelled nets like a_129_n42#, so the headroom and gate-switch rows could not run on the extraction.
     - moderate
     - The layout labels drain1 to drain20 and gate0 to gate6, and the merge keeps every labelled name.
     - ``trim_switch`` on the extracted core

Whole macro drawn
-----------------

The plan to draw every block and assemble the macro was reviewed before its work started, with a one-point operating point through the kit's combined models and a clock generator transient with a heavier phase load. The findings on the assembly itself are taken up with the top level.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A mirror unit of one 0.5/60 um finger, meant to shorten netgen's matches, has no model in the kit's combined library that signoff loads (its nfet_01v8 bins end at L = 20.2 um). The operating point stops with "could not find a valid modelname", so every row on the core would fail.
     - serious
     - The unit stays three 0.5/20 um fingers in series. Every new device size gets a one-point ``signoff sim`` operating point before it is adopted.
     - the operating point of every bench on the core in ``signoff/firdac.toml`` and ``signoff/dac_core.toml``, and the CI time in the design notes
   * - W2
     - With only a layout key, the whole-macro row would simulate Magic's flat netlist of about 13,000 devices, with 11,445 mirror fingers, and a flat core of 15,895 devices was still solving its operating point after 7.5 min. The merge only knew the core's name and ports.
     - serious
     - The merge takes any cell with its schematic's port order, reads the loads' resistors and the antenna diodes, and refuses to hide a labelled net. The macro's extracted key is its merged flat extraction.
     - ``macro_step`` in ``signoff/macro.toml`` (the step on the merged macro at three corners), and the small-macro cases of ``tests/merge_test.tcl``
   * - W3
     - LVS of the assembled macro against a schematic that held 42 ideal wire capacitors, with only firdac in its list, cannot pass, because LVS refuses ideal elements and finds no definition of the leaves.
     - serious
     - ``analog/firdac.spice`` holds instances only (the leaves and the antenna diodes), and the macro's cell lists the schematics of firdac and every leaf.
     - LVS in ``signoff/macro.toml``, and the planted fault ``crossed_taps``, which LVS catches
   * - W4
     - Top-level capacitances typed into a file go stale with every rework of the assembly, while the rows that read them look extracted.
     - moderate
     - ``make extract`` extracts the top level's own paint with the leaves taken out and ``layout/wires.tcl`` writes it as the capacitor file that only the macro's benches include. The file names its generator, and the README says which part of each row's netlist is drawn.
     - ``tests/wires_test.tcl`` (a known answer, both orders of a pair, and garbled, unknown and missing inputs), and every whole-macro row of ``signoff/firdac.toml``
   * - W5
     - The trim window is about 3.4 Ohm of 1972 Ohm. A vdd connection through seven mcons, four via1 and ten squares of metal1 adds about 3.7 Ohm, which moves the highest part that code 127 trims from 20.20% to about 19.97%, while CI extracts capacitance only and LVS does not compare resistor bodies.
     - moderate
     - Both vdd heads are joined by a short wide strap at the heads, outp and outn are taken at the heads, and each unshared path is held under 0.3 Ohm by its contact and via count. The loads' row adds that computed resistance.
     - ``load`` in ``signoff/load.toml`` (row load_resistance, with the counts that layout/load.tcl writes), and trim_reach_low and trim_reach_high on the drawn loads

Mute
----

The mute input was reviewed before it was built, by running the coefficient table against 50% frames resumed at each frame phase, a copy of the clock generator with a NAND input at ff_hot, and a copy of the delay stage with a pull device.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The first plan held stages 1 to 10 high. No 50% stream holds ten ones in a row, so after release that block walks through the centre taps and swings the output to +232 to +340 mV for about 20 clocks, 6 to 11 mV in a 20 kHz band, at every power-up. A DC row cannot see it.
     - serious
     - The pulls hold the state of 50% frames after the second one of a frame: stages 1, 2, 7 to 10 and 15 to 18 high, the others and the dummy low, 255 of 510 units each way. The stream resumes with the rest of the held frame. The model holds the same pattern.
     - ``mute`` (row mute_release, the in-band peak after release), the planted fault ``held_pattern`` (stages 1 to 10 held high), and the model testbench's mute case
   * - M2
     - An asynchronous release through a NAND of clk and the inverted mute, 1.5 ns before clk falls at ff_hot, gave a runt ph1 of 0.96 V that the window sense never saw, and then both gates conducted together.
     - serious
     - mute passes a latch that is transparent only while clk is low, ahead of the clock gating and the pulls, so it is taken and released while clk is low.
     - ``release`` (rows release_gap and release_runts, mute taken and released at every offset from the clock edges)
   * - M3
     - A minimum-length pfet pull-up leaks 13.2 nA at ff_hot when off, and a stored 0 drooped 224 mV over half a clock against the 50 mV row.
     - moderate
     - The pull devices are drawn at L = 0.3 um like the master gates.
     - ``delay_line`` (row dynamic_droop, read on stage 10, whose pull goes to vdd)
   * - M4
     - The running stream sits 0.2 to 0.36 mV above the ideal from the charge of its switching edges, while the muted line has none, so a row that holds the muted output against zero cannot show the step that entry and release make.
     - moderate
     - One run settles 50% frames, enters mute while clk is low and stops the clock, and the row holds the step from the running level to the muted output.
     - ``mute`` (row mute_step), given in the datasheet

Second channel
--------------

The plan of the second channel was reviewed before it was built, by running the ideal 44 coefficients through the first channel's bench timing, by timing the mono macro's decks, by solving the drawn core's source rails from the layout script's slot table, and by a Monte Carlo of the mean-swing trim with the kit's resistor mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first channel's benches are timed for 20 taps, while the second channel's oldest tap is 44 clocks back. Run through the ideal 44 coefficients, 32 clocks a code leave a line error of 1.41 %FS, the step bench's 24-clock flush leaves 39.6 %FS, and a residue window after 32 clocks reads -30 to -36 dBFS.
     - serious
     - The second channel's benches flush for at least 48 clocks, hold each code for 56 clocks, take at least 45 step samples and open the residue window after 48 clocks.
     - the tests of each new figure script (tests/channel2_test.tcl, tests/stereo_static_test.tcl), each on an ideal-coefficient wave with a known answer and on a wave at the 20-tap timing that must fail
   * - S2
     - The mono macro costs 1.55 to 1.75 s of one thread a clock. The first channel's benches stretched to a whole stereo deck of about 1450 devices would add about 350 CPU-min to CI.
     - serious
     - The second channel's transients run on the core with the first channel's taps static, one clock generator, the slices and the stereo loads. The five codes run side by side, the residue under mismatch comes from DC runs of the tap currents, and crosstalk is read at tt with one channel playing at a time. CI holds the second channel's codes and mute at tt, and make stereo-corners runs them at ss_cold and ff_hot. The stereo configuration simulates the core's schematic, so it adds no netlist match of the core.
     - the CPU time of each bench and configuration in the design notes (Cheaper whole-macro benches, CI time with the second channel), and CI's wall time
   * - S3
     - In the drawn core every unit's source lands on one of four metal1 rails joined at one end. Slices returned to one point of vss would get 0.54 to 6.5 mV more gate drive than M_ref, +0.36% to +4.4% of gain, while every row stays green, because CI extracts capacitance only.
     - serious
     - The core's source return is redrawn and the layout scripts compute the mean source potential of M_ref and of each channel's tails, which the gain-match bench inserts.
     - not covered yet. The source return is not redrawn, the gain-match bench runs without the offset, and signoff/pending lists both
   * - S4
     - One load of res_high_po_2p85 has a mismatch sigma of 0.36%, so the ratio of the channels' swings has a sigma of 0.36%, and a trim from the mean of both leaves a channel outside ±0.5% on 2.2% of parts.
     - serious
     - Every load of both channels has four times the area (two series pairs of the mono load's resistor in parallel), all four in one cell, stereo_load, interleaved across the channels, with a gain-match limit of ±0.6%.
     - ``gain_match`` (rows gain_match, 30 mismatch samples at tt, and gain_match_corners at every corner) and ``trim2`` (row trim2, 30 mismatch samples)
   * - S5
     - A port vg for the gate line would be a second port on the iref net, which LVS refuses without an ideal element and the merge cannot place.
     - moderate
     - No new port. The slices' gates join iref in firdac_stereo.
     - analog/firdac_stereo.spice, whose slices take iref. The LVS of firdac_stereo comes with its layout
   * - S6
     - A trim procedure that accepts the readings of one channel would trim a stereo part whose second channel's readings are lost on the first alone, without an error.
     - moderate
     - The procedure is told the channel count and fails when a channel's readings are missing.
     - the trim procedure's tests (tests/trim_test.tcl), both channel counts, unequal readings in both orders and a missing channel
