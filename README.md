# elltapfir

elltapfir is a hard-macro audio DAC for the headset path of an SoC on SKY130. It is a semi-digital FIR-DAC. The 1-bit PWM stream from the DSP runs down a 20-stage dynamic delay line clocked at 12.288 MHz, and every stage steers a tail current proportional to its filter coefficient into one of two res_high_po loads. The summed currents give an 800 mV full-scale differential output that is already filtered, because the filter is the sum of 20 delayed 1-bit DACs and adds no distortion of its own. A 7-bit trim of the reference mirror sets the full scale in production. A mute input holds the delay line in a static state of zero output, so that the SoC can stop the clock and the reference. doc/datasheet.md gives the power-down and release sequences.

```
            clk ──► clock_gen ──► ph1 ph1b ph2 ph2b
                                    │
 din ──► [stage 1]─►[stage 2]─► ... ─►[stage 20]─► dummy     delay_line
            │tap/tapb  │               │
        ┌───┴──────────┴───────────────┴────┐
        │ 20 switch pairs                   │
        │ 20 tails of 5 c(k) units          │ dac_core
 iref ─►│ M_ref (251 units) + 7 trim units  │
        │ trim[6:0] gate switches           │
        └───────────┬──────────────┬────────┘
                  outp           outn ──► load (2 x 1.97 kOhm res_high_po to vdd)
```

The coefficients are the three-fold convolution of an 8-tap moving average with its two unit end taps removed (3, 6, 10, 15, 21, 28, 36, 42, 46, 48 and back down), 510 in all. PWM frames are 8 clocks long, so the 1.536 MHz carrier and its harmonics fall on the filter's nulls apart from a truncation residue of -54.2 dBFS.

## Results

The table is signoff's spec/table.md from `signoff run signoff/firdac.toml` in CI's `make test` on a clean clone of 3d1f0ac, at the corners tt (1.8 V, 25 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors), with 30 fixed-seed mismatch samples at tt where a row asks for them. Worst is the figure farthest towards the limit and Where names its corner. Every row simulates the drawn leaves from their extractions, the core from its merged extraction (build/merged/dac_core.spice) and the loads, the delay line and the clock generator from Magic's extraction of their layouts. The top level is drawn too, and the wires between the leaves reach these rows as the capacitors of build/extracted/firdac_wires.spice, which `make extract` writes with layout/wires.tcl from Magic's extraction of the top level's own paint, with the leaves taken out. That file holds each strap's capacitance to ground and to the top-level wires beside it, but not its coupling to the leaves' wiring under it, which only the row on the whole extracted macro below carries. The model row compares the real-number model, with its parameters from DC runs of the extracted core and loads at the same corner, with the nine settled codes of the whole macro. The mute rows hold the macro muted with the clock stopped low. The idle-channel row is the design's own, the noise at a static mid-scale pattern, where the reference's noise cancels. The trimmed drift is a stretch row and stays unmet until the loads' temperature coefficient is compensated. doc/datasheet.md gives every row with its minimum, typical and maximum, and the figures from the long records on the model. All seven configurations ended that run with SIGNOFF PASS. The stretch row gates nothing and stays listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step response, largest error against the running sum of the coefficients, typical | at most 0.5 | 0.001 | %FS | tt | 0.001 | 0.001 | met |
| Step response, largest error against the running sum of the coefficients | at most 0.5 | 0.0018 | %FS | ss_cold | 0.0008 | 0.0018 | met |
| Nine settled duty codes, largest distance from the endpoint line, typical | at most 0.3 | 0.054 | %FS | tt | 0.054 | 0.054 | met |
| Nine settled duty codes, largest distance from the endpoint line | at most 0.3 | 0.093 | %FS | ss_cold | 0.0358 | 0.093 | met |
| Total supply current, vdd pin plus reference, 50% duty pattern | at most 500 | 251.12 | uA | tt | 251.12 | 251.12 | met |
| Output at the 1.536 MHz PWM carrier, 50% duty, every mismatch sample | at most -40 | -52.871 | dBFS | tt sample 6 | -56.516 | -52.871 | met |
| Sigma over mean of the smallest coefficient's tail current | at most 0.05 | 0.0015529 |  | tt, sigma/mean of 30 samples | 0.0015529 | 0.0015529 | met |
| Full-scale swing after trim against 800 mV, 1.8 V, 25 C | at least -0.5, at most 0.5 | -0.1915 | % | ff_hot temp=25 vdd=1.8 | -0.1915 | 0.1297 | met |
| Full-scale swing after trim against 800 mV, at the supply limits, 25 C | at least -1, at most 1 | -0.2653 | % | ff_hot temp=25 vdd=1.62 | -0.2653 | 0.195 | met |
| Full-scale swing before trim (default code) against 800 mV, 1.8 V, 25 C | no limit | -0.1883 | % | tt temp=25 vdd=1.8 | -14.432 | 13.08 | measured (stretch) |
| Trimmed full-scale swing at 0 C and 85 C against its value at 25 C | at least -1, at most 1 | 3.2645 | % | ss_cold temp=85 vdd=1.8 | -1.1165 | 3.2645 | missed (stretch) |
| Trim range, half the span between codes 0 and 127 over its middle | at least 20 | 20.159 | % | ff_hot | 20.159 | 20.177 | met |
| Largest full-scale change between adjacent trim codes | at most 0.4 | 0.39802 | % | ss_cold | 0.39771 | 0.39802 | met |
| Dynamic range, 20 Hz to 20 kHz, unweighted, static all-ones code, from .noise | at least 90 | 94.752 | dB | ss_cold | 94.752 | 96.299 | met |
| Real-number model against the transistors, nine settled codes | at most 0.2 | 0.1082 | %FS | ss_cold | 0.036 | 0.1082 | met |
| Conduction gap between the ph1 and ph2 transmission gates, both polarities, each clock edge | at least 0.5, at most 3 | 0.7959 | ns | ff_hot | 0.7959 | 2.0968 | met |
| Bits at taps 1 and 20 that differ from the delayed input | at most 0 | 0 |  | tt | 0 | 0 | met |
| Droop of a stored dynamic node over half a clock | at most 50 | 2.321 | mV | tt | 1.8575 | 2.321 | met |
| On-resistance of the MSB trim unit's gate switch | at most 1000 | 282.37 | Ohm | ss_cold | 47.607 | 282.37 | met |
| Lowest tail drain voltage, all ones, code 64 | at least 0.6 | 0.77267 | V | ss_cold | 0.77267 | 1.198 | met |
| Lowest Vds of a conducting switch, all ones, code 64 | at least 0.3 | 0.40033 | V | ss_cold | 0.40033 | 0.42833 | met |
| Lowest part, below 800 mV, that code 0 still trims | at least 20 | 20.148 | % | tt | 20.148 | 20.148 | met |
| Highest part, above 800 mV, that code 127 still trims | at least 20 | 20.201 | % | tt | 20.201 | 20.201 | met |
| Time from the reference's edge until the full scale stays within 0.1% of its final value | at most 60 | 43.932 | us | ff_hot | 42.685 | 43.932 | met |
| Idle-channel SNR, 20 Hz to 20 kHz, unweighted, static mid-scale pattern (taps 1 to 10 high), from .noise, not the specification's all-ones dynamic range | at least 90 | 102.7 | dB | ss_cold | 102.7 | 103.67 | met |
| Step from the settled 4/8 level to the muted output | at least -1, at most 1 | 0.2041 | mV | tt | 0.045 | 0.2041 | met |
| In-band peak of the output after mute is released into 50% frames, 20 kHz second-order low-pass | at most 1 | 0.2131 | mV | tt | 0.0472 | 0.2131 | met |
| Supply current of the muted macro with the clock stopped low, vdd pin plus reference, code 64 | at most 235 | 231.95 | uA | ff_hot | 227.29 | 231.95 | met |
| Supply current of the muted macro with the clock and the reference stopped | at most 10 | 4.2493 | uA | ff_hot | 0.0062 | 4.2493 | met |

The drawn core has a configuration of its own, signoff/dac_core.toml, which runs DRC (the kit's KLayout deck and Magic's full rules), LVS and the extraction of dac_core, and holds the core alone at tt, ss_cold, ff_hot and sf_cold (sf, 1.62 V, 0 C) to two rows of the design's own. In the same CI run it passed DRC with no error, LVS and its planted fault, and its rows gave these figures on the merged extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current into outn, all ones, code 64, outputs held at 1.4 V (25 uA x 2550 / 315 = 202 uA) | at least 190, at most 215 | 202.29 | uA | ss_cold | 202.29 | 202.7 | met |
| On-resistance of the MSB trim unit's gate switch, sf_cold included | at most 1000 | 792.29 | Ohm | sf_cold | 47.607 | 792.29 | met |

The core's configuration also holds a planted fault: a unit wired to the wrong drain bus in the layout script must fail LVS.

The drawn loads have a configuration of their own too, signoff/load.toml, with DRC, LVS and extraction of load and one row of the design's own at tt, ss_cold and ff_hot. The trim window is only about 3.4 Ohm of 1972 Ohm and CI extracts capacitance only, so the row holds the larger load at 100 uA, with the resistance of its unshared contact and via paths computed from the counts that layout/load.tcl writes, against one kit resistor of the design's length at the same corner. In the same CI run it passed DRC, LVS and the two planted faults of the top level, and gave this figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Larger load at 100 uA with its unshared head paths, above 16.07 um of res_high_po_2p85 at the same corner | at least 0, at most 0.6 | 0.4813 | Ohm | tt | 0.4813 | 0.4813 | met |

The two planted faults of the top level's schematic lie in analog/firdac.spice, outside every drawn leaf, so their benches run on the schematics at tt. Taps 2 and 3 crossed at the core's pins must make the step response miss step_typical. Tap 1 and its complement crossed there must make the model bench miss model_agreement, because the model reads its currents from the core and loads alone, where that slip is not. They are held in the loads' configuration because its own checks end in seconds, so their runs take cores that stand idle while netgen compares the core's netlists in the macro's run and the core's.

The drawn delay line has a configuration of its own, signoff/delay_line.toml, with DRC, LVS and extraction of delay_line and one row at tt, ss_cold and ff_hot, which runs the line alone with its four phases from 2 kOhm sources with 1 ns edges. The line is drawn as one leaf, so that its phase lines are extracted, and its stage stays a subcircuit of its schematic. In the same CI run it passed DRC, LVS and its planted fault, and gave this figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits at taps 1 and 20 that differ from the delayed input, phases from sources | at most 0 | 0 |  | tt | 0 | 0 | met |

Its planted fault holds the mute pulls of stages 1 to 10 high, in the schematic and the layout script alike, the pattern that balances the units without a 50% stream behind it. The muted output is still zero, so only the in-band peak after release (mute_release) catches it, in the macro's mute bench on the schematics at tt. Its mute runs take cores that stand idle during the macro's netlist matches.

The drawn clock generator has a configuration of its own, signoff/clock_gen.toml, with DRC, LVS and extraction of clock_gen and one row at tt, ss_cold and ff_hot, the conduction gap into the drawn delay line as `make extract` writes it, so that its phase lines carry their extracted wiring and the gates of every stage. The release rows run there too, into the same line: they take and release mute at every offset from the clock edges at ff_hot, where an asynchronous release gave a runt phase, and need no core, so they run beside the core's netlist matches. In the same CI run it passed DRC and LVS, and gave these figures.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conduction gap between the ph1 and ph2 transmission gates into the drawn delay line, both polarities, each clock edge | at least 0.5, at most 3 | 0.7959 | ns | ff_hot | 0.7959 | 2.0968 | met |
| Conduction gap between the phases while mute is taken and released at every offset from the clock edges | at least 0.5, at most 3 | 0.7838 | ns | ff_hot | 0.7838 | 0.8354 | met |
| Phase pulses that turn back before the far rail while mute is taken and released at every offset from the clock edges | at most 0 | 0 |  | ff_hot | 0 | 0 | met |

The assembled macro has a configuration of its own, signoff/macro.toml, with firdac as its one cell. It runs DRC of the whole macro in the kit's KLayout deck and Magic's full rules, LVS against analog/firdac.spice, which holds instances only, and the schematics of the leaves, signoff's lef check of Magic's abstract view build/layout/firdac.lef, and one row at tt, ss_cold and ff_hot on the merged extraction of the whole macro (build/merged/firdac.spice), in which every top-level strap also couples to the leaves' wiring under it. Its planted fault crosses the straps of taps 6 and 7 in the layout script, and LVS must fail on it. In the same CI run it passed DRC with no error, LVS, the lef check and its planted fault, and gave this figure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step response of the whole drawn macro, largest error against the running sum of the coefficients | at most 0.5 | 0.0019 | %FS | ss_cold | 0.0008 | 0.0019 | met |

The macro is 409.9 um by 718.2 um (0.2944 mm2), with every pin on its left edge, drawn in doc/plots/macro.png with its pin map, and doc/datasheet.md tells how to place it. The core is 404.7 um by 631.3 um (0.2555 mm2), the loads 14.4 um by 22.6 um, the delay line 231.0 um by 34.6 um and the clock generator 74.5 um by 13.4 um, all drawn in doc/plots/layout.png. The delay line and the clock generator sit inside a substrate tap ring on vss, and their vdd and vss straps reach the macro's pins apart from the core's and the loads', so that the line's switching current does not flow in the core's ground. No simulation here models the substrate or the straps' resistance, so the ring and the separate straps are drawn and not simulated. Every input that reaches a gate (clk, din, mute, trim0 to trim6) has the kit's antenna diode at its pin, and the LEF gives each pin's gate and diffusion area for the SoC's antenna check. signoff runs no antenna rules.

## Stereo macro

firdac_stereo (analog/firdac_stereo.spice) adds a second channel to the macro for the other ear. It holds the mono macro's clock generator, delay line and core, a second clock generator, the slices and one cell of the four loads of both channels. The second channel's filter is an 8-, an 11- and a 29-tap moving average in cascade, without the two unit end taps, so its 44 coefficients run 3, 6, 10, 15, 21, 28, 36, 44, 52, 60, 67, 73, 78, 82, 85, 87, then 88 for taps 17 to 28, and back down. They sum to exactly 2550, the first channel's tail units, so one coefficient unit is one mirror unit of M_ref, and both channels share M_ref, the trim, the loads' value and the full scale. The filter leaves a carrier residue of -68.4 dBFS against -54.2 dBFS, and puts its group delay 12 clocks (977 ns) behind the first channel's.

```
            clk, mute ──► clock_gen ──► phases ──► delay_line ──► dac_core (20 taps, M_ref, trim) ──► outp,  outn
 din ─────────────────────────────────────────────────┘                 │ gate line (iref)               │
                                                                          ▼                                │ stereo_load
            clk, mute ──► clock_gen ──► phases ──► slices (44 stages, switch pairs, folded tails) ──────┴──► outp2, outn2
 din2 ────────────────────────────────────────────────┘
```

Every tail of the second channel is the first channel's unit folded in length: tap k's tail is three series segments of c(k) parallel 0.5/20 um fingers, whose inner nodes are joined across the slice. The slices' gates sit on the iref net, which is M_ref's gate line, so no port is added to the core. Each switch carries the first channel's current per square, and the switches of tails that are not a whole number of 0.42/0.5 um fingers are lengthened to 0.51 to 0.835 um. analog/slices.spice is written by analog/slices.tcl, which checks that the coefficients sum to 2550, are symmetric and hold 1275 units high in the muted pattern. Each of the four loads is two series pairs of the mono load's resistor in parallel, the same 1972 Ohm at four times the area, interleaved across the channels in stereo_load, because the two channels' swings must match within 0.6% for one trim to serve both. One mute pin serves both channels, and both clock generators latch it while clk is low.

The stereo macro's ports are the mono macro's and these three:

| Port | Direction | Description |
|---|---|---|
| din2 | input | PWM bitstream of the second channel, launched at the rising edge of clk |
| outp2, outn2 | output | loads to vdd, all ones gives v(outp2) - v(outn2) = +400 mV |

The second channel has a configuration of its own, signoff/firdac_stereo.toml, of kind models, because the slices, the stereo loads and the stereo top level are still schematics. It simulates the drawn clock generators and delay line from Magic's extraction and the core from its schematic, so that it adds no netlist match of the core, which the mono configurations hold extracted. Its rows are the design's own. The second channel's transients run on the core with the first channel's taps held static, one clock generator, the slices and the stereo loads. Its static rows run on the core and the slices' tails with every tap on a source, and crosstalk plays one channel at a time against the other's taps held at all ones. The step response holds at every corner. CI holds the codes and the mute of the second channel at tt, the release rows at ff_hot and the crosstalk and supply current at tt, and the gain match, the trim from the mean of both channels and the residue from the 44 tail currents over 30 fixed-seed mismatch samples at tt. Its planted fault crosses the switch gates of tap 30 in the slices, and the gain match at tt must miss. The table is its spec/table.md from the same CI run, which ended it with SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step response of the second channel, largest error against the running sum of its 44 coefficients | at most 0.5 | 0.0002 | %FS | tt | 0.0002 | 0.0002 | met on the schematic |
| Step response of the second channel, largest error against the running sum of its 44 coefficients | at most 0.5 | 0.0002 | %FS | tt | 0.0002 | 0.0002 | met on the schematic |
| Settled duty codes 0/8, 2/8, 4/8, 6/8 and 8/8 of the second channel, largest distance from the endpoint line | at most 0.3 | 0.0214 | %FS | tt | 0.0214 | 0.0214 | met on the schematic |
| Step of the second channel from the settled 4/8 level to the muted output | at least -1, at most 1 | -0.1597 | mV | tt | -0.1597 | -0.1597 | met on the schematic |
| In-band peak of the second channel's output after mute is released into 50% frames, 20 kHz second-order low-pass | at most 1 | 0.1666 | mV | tt | 0.1666 | 0.1666 | met on the schematic |
| Conduction gap between the slices' phases while mute is taken and released at every offset from the clock edges | at least 0.5, at most 3 | 0.6229 | ns | ff_hot | 0.6229 | 0.7072 | met on the schematic |
| Phase pulses of the slices' generator that turn back before the far rail while mute is taken and released at every offset from the clock edges | at most 0 | 0 |  | ff_hot | 0 | 0 | met on the schematic |
| Change of either channel's all-ones output while the other plays 0/8, 4/8 and 8/8 | at most 0.01 | 0.00029 | %FS | tt | 0.00029 | 0.00029 | met on the schematic |
| Supply current of the stereo macro, vdd pin plus reference, 50% duty on both channels | at most 520 | 488.22 | uA | tt | 488.22 | 488.22 | met on the schematic |
| Time from the reference's edge until both channels' full scale stays within 0.1% of its final value | at most 120 | 70.53 | us | ff_hot | 68.594 | 70.53 | met on the schematic |
| Dynamic range of the second channel, 20 Hz to 20 kHz, unweighted, static all-ones code, from .noise | at least 90 | 95.049 | dB | ss_cold | 95.049 | 96.628 | met on the schematic |
| Largest difference between a slice's tail drain and the first channel's tail drains, all ones, code 64 | at most 50 | 27.529 | mV | ss_cold | 16.38 | 27.529 | met on the schematic |
| Full-scale swing of the second channel over the first's, minus one, every mismatch sample | at least -0.6, at most 0.6 | -0.4214 | % | tt sample 20 | -0.4214 | 0.3138 | met on the schematic |
| Full-scale swing of the second channel over the first's, minus one | at least -0.6, at most 0.6 | 0.0009 | % | ss_cold | 0.0003 | 0.0009 | met on the schematic |
| Second channel's output at the 1.536 MHz carrier, 50% duty, every mismatch sample, from its 44 tail currents through the ideal response | at most -55 | -63.898 | dBFS | tt sample 14 | -74.3 | -63.898 | met on the schematic |
| Full-scale swing of the worse channel after both are trimmed from their mean, against 800 mV, 1.8 V, 25 C, every mismatch sample | at least -0.5, at most 0.5 | -0.3278 | % | tt temp=25 vdd=1.8 sample 20 | -0.3278 | 0.2927 | met on the schematic |

The slices, the stereo loads and the stereo top level are not drawn yet, and signoff/pending lists them with the second channel's model, the redrawn source return of the core and the source offset that the gain-match bench does not insert yet. make stereo-corners runs the second channel's codes and mute at ss_cold and ff_hot, outside CI, and the design notes give its figures.

## Running it

You need a machine with ngspice, Magic, Netgen, KLayout, GNU make, the SKY130 PDK under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`. Both commands below first run `tools/packages.sh`, which installs the Debian packages they use (tcl, iverilog and verilator for the model, and gnuplot-nox for the plots and their tests) when you are root, or stops with the `apt-get install` line to run, and stops when one of the tools above is missing. A newer Icarus Verilog or Verilator earlier on the PATH is used instead of Debian's.

Run the whole macro at typical (the core is drawn and extracted first, then the step response and the nine settled duty codes run on it in one `signoff sim`, most of whose time goes to signoff's netlist matches of the core and to the codes bench):

```
make sim
```

Run the tests of the project's own scripts while every block is drawn, the macro assembled and the core, the macro and the delay line extracted, then run `signoff run` on every configuration in `signoff/`, side by side (36 minutes on 8 cores in CI, over the 30-minute aim, see the design notes for the time of each step):

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core, the loads, the delay line and the clock generator into build/layout/ with layout/dac_core.tcl, load.tcl, delay_line.tcl and clock_gen.tcl, then assembles the macro with layout/firdac.tcl, which writes build/layout/firdac.gds and its LEF abstract view build/layout/firdac.lef |
| `make extract` | extracts the drawn core and the assembled macro flat with Magic (layout/extract.tcl) and merges their fingers into build/merged/dac_core.spice and build/merged/firdac.spice with layout/merge.tcl, which takes the port order from the schematic, writes the top level's wire capacitance into build/extracted/firdac_wires.spice with layout/wires.tcl from the extraction of the macro's top-level paint alone, and extracts the drawn delay line into build/extracted/delay_line.spice with `signoff extract` for the clock generator's configuration |
| `make plots` | runs the typical benches, and the trim sweep and noise at the three corners, on the extracted core, and draws doc/plots/step.png, codes.png, trim.png and noise.png with gnuplot |
| `make records` | runs the long records on the model and writes doc/records.md, outside CI |
| `make layout-plot` | draws doc/plots/layout.png from the four leaves' GDS files and doc/plots/macro.png, the assembled macro with its pins, from its GDS and LEF, with KLayout's Python module (`$PYTHON_EXE`) |
| `make -j2 crossings` | runs the short benches at the crossed corners of benches/crossings.toml in two `signoff sim` calls, outside CI |
| `make stereo-corners` | runs the second channel's five codes and its mute at ss_cold and ff_hot, outside CI |

The PNGs in the repository were drawn by these targets.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 C to 85 C |
| clk | input | 12.288 MHz clock, din is captured at its falling edge |
| din | input | PWM bitstream, launched at the rising edge of clk |
| mute | input | active high, taken and released only while clk is low, holds the delay line in the state of 50% frames, which gives zero output, so the clock may stop low |
| trim0 to trim6 | input | static trim code, trim6 is the MSB, a larger code gives a smaller full scale, default 64 |
| iref | input | 25 uA sunk by the diode-connected M_ref |
| outp, outn | output | loads to vdd, all ones gives v(outp) - v(outn) = +400 mV |

## Production trim

The tester reads v(outp) - v(outn) with all ones and with all zeros at a known code, normally 64, and writes one reading a line in any order:

```
code 64
ones 0.4012
zeros -0.3995
```

`tclsh trim/trim.tcl READINGS` prints the code round((251 + c_read) S / 0.8 - 251), where S is ones minus zeros. It stops with a message on a missing, repeated or garbled line, on a swing that is not positive and on a code outside 0 to 127.

A stereo part is trimmed on the mean of its two swings. The tester adds the second channel's readings as ones2 and zeros2, and `tclsh trim/trim.tcl -channels 2 READINGS` prints the code. It stops when either channel's readings are missing, and a mono part's file that holds a second channel's reading is refused.

## Files

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block: clock_gen, delay_stage, delay_line, dac_core, load and the top level firdac, and for the stereo macro the slices with their writer slices.tcl, stereo_load and the top level firdac_stereo |
| layout/ | the Magic scripts that draw dac_core, load, delay_line and clock_gen and assemble firdac, with their shared drawing procedures, the extraction script, the merge of an extracted netlist into units and folded devices, and the writer of the top level's wire capacitance |
| models/ | the real-number SystemVerilog model of the macro |
| benches/ | ngspice decks, the trim, codes and model command benches with the whole-macro runs that the last two share (macro_runs.tcl), the model's testbench, the Tcl figure scripts in benches/post/, the generator of the release bench's mute schedule, and the crossed corners |
| signoff/ | the macro's configuration with the copy of the locked limits, the configurations of the four drawn blocks, of the assembled macro (macro.toml) and of the stereo macro's second channel (firdac_stereo.toml), and the pending list |
| trim/ | the production trim procedure, for mono and stereo parts |
| tests/ | tests of the trim procedure, the figure scripts, the shared whole-macro runs, the merge, the wire capacitance file, the model and the datasheet tables, their inputs in tests/cases/, and planted faults in tests/faults/ |
| tools/ | the machine check that the make targets run first |
| doc/ | the datasheet, the records on the model, the design review, the design notes and the plots with their generators |
