# elltapfir audio DAC datasheet

elltapfir is a hard-macro audio output DAC for the headset path of an SoC on SKY130. It takes the 1-bit PWM stream of the SoC's DSP and gives a differential output of 800 mV full scale from on-chip resistive loads. It is a semi-digital FIR-DAC. The stream runs down a 20-stage dynamic delay line clocked at 12.288 MHz, and every stage steers a tail current proportional to its filter coefficient into one of the two loads. The output is already low-pass filtered, because it is the sum of 20 delayed 1-bit DACs, and the filter adds no distortion of its own. A 7-bit trim of the reference mirror sets the full scale in production.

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

## Features

- 1-bit PWM input at 12.288 MHz in frames of 8 clocks, so the 1.536 MHz carrier and its harmonics fall on nulls of the filter
- 20-tap FIR reconstruction filter with the coefficients 3, 6, 10, 15, 21, 28, 36, 42, 46, 48, 48, 46, 42, 36, 28, 21, 15, 10, 6, 3 (sum 510), the three-fold convolution of an 8-tap moving average with its unit end taps removed
- 800 mV differential full scale from 200 uA of tail current into two 1.97 kOhm res_high_po loads
- 7-bit binary trim of the reference mirror over about ±20% in steps under 0.4%, set in production to within ±0.5% (trim rows in the table below)
- Every mirror device is one identical long-channel unit (three 0.5/20 um fingers in series), so the mirror ratio and the trim law hold at every corner
- Single supply of 1.62 V to 1.98 V, 0 C to 85 C, about 0.25 mA at trim code 64 (supply current rows in the table below)
- A hard macro of 409.9 um by 718.2 um (0.2944 mm2) with every pin on one edge and a LEF abstract view, drawn and assembled by `make layout`, DRC- and LVS-clean as a whole in the same CI run as the table below
- Mute input that holds the line in a static state of zero output, so the clock and the reference may stop (mute rows in the table below)
- Real-number SystemVerilog model with per-tap currents, the measured trim law and the mute input

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| clk | input | 12.288 MHz clock, din is captured at its falling edge |
| din | input | PWM bitstream, launched at the rising edge of clk |
| mute | input | active high, taken and released only while clk is low. The line holds the state of 50% frames and the output is zero, so the clock may stop low |
| trim0 to trim6 | input | static trim code, trim6 is the MSB, a larger code gives a smaller full scale, 64 by default |
| iref | input | 25 uA sunk by the diode-connected reference |
| outp, outn | output | loads to vdd, all ones gives v(outp) - v(outn) = +400 mV and all zeros -400 mV |

The DSP changes the duty only at frame boundaries. A frame of duty k holds din high for its first k clocks, which gives a settled output of (k/8 - 1/2) times the full scale.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 25 | 85 | C |
| Clock | | 12.288 | | MHz |
| Reference current sunk at iref | | 25 | | uA |
| Load on each output (next stage) | | 2 | | pF |

The reference and the clock come from the SoC. The reference current charges the mirror's gate line, so the full scale settles only some tens of microseconds after the reference starts. The output is valid once the power-up time in the table below has passed, 42.7 us at tt and 43.9 us at ff_hot on the extracted core and loads.

## Electrical characteristics

Every row below is a row of the specification or of the design's own, from the macro's sign-off configuration (signoff/firdac.toml), then three from the clock generator's, which drives the drawn delay line alone, and the last from the assembled macro's (signoff/macro.toml), at three corners: tt (1.8 V, 25 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors), with 30 fixed-seed mismatch samples at tt where a row asks for them. Min and Max are the least and greatest value over the corners, samples and supply or temperature points of the row. Typ is the value at tt, or the mean of its values at tt where there are several samples or both gap polarities, and stays empty for a row that tt gives at two supplies or two temperatures. The Netlist column tells where a figure comes from. "extracted blocks" means that every block is drawn and simulated from its extraction, the core from its merged extraction and the loads, the delay line and the clock generator from Magic's, with the top level's wires between them as the capacitors that `make extract` takes from the top level's own paint, and the model row compares the model with the whole macro on those blocks. "whole extracted macro" means the merged extraction of the assembled macro, in which every top-level strap also couples to the blocks' wiring under it.

<!-- electrical characteristics, written by doc/datasheet.tcl -->
Figures from the clean-clone CI run of 3d1f0ac (signoff run of signoff/firdac.toml, signoff/clock_gen.toml and signoff/macro.toml).

| Parameter | Min | Typ | Max | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|
| Step response, largest error against the running sum of the coefficients, typical | 0.001 | 0.001 | 0.001 | %FS | at most 0.5 | extracted blocks |
| Step response, largest error against the running sum of the coefficients | 0.0008 | 0.001 | 0.0018 | %FS | at most 0.5 | extracted blocks |
| Nine settled duty codes, largest distance from the endpoint line, typical | 0.054 | 0.054 | 0.054 | %FS | at most 0.3 | extracted blocks |
| Nine settled duty codes, largest distance from the endpoint line | 0.0358 | 0.054 | 0.093 | %FS | at most 0.3 | extracted blocks |
| Total supply current, vdd pin plus reference, 50% duty pattern | 251.1 | 251.1 | 251.1 | uA | at most 500 | extracted blocks |
| Output at the 1.536 MHz PWM carrier, 50% duty, every mismatch sample | -56.52 | -54.41 | -52.87 | dBFS | at most -40 | extracted blocks |
| Sigma over mean of the smallest coefficient's tail current | 0.001553 | 0.001553 | 0.001553 |  | at most 0.05 | extracted blocks |
| Full-scale swing after trim against 800 mV, 1.8 V, 25 C | -0.1915 | 0.1297 | 0.1297 | % | at least -0.5, at most 0.5 | extracted blocks |
| Full-scale swing after trim against 800 mV, at the supply limits, 25 C | -0.2653 |  | 0.195 | % | at least -1, at most 1 | extracted blocks |
| Full-scale swing before trim (default code) against 800 mV, 1.8 V, 25 C | -14.43 | -0.1883 | 13.08 | % | none | extracted blocks |
| Trimmed full-scale swing at 0 C and 85 C against its value at 25 C | -1.117 |  | 3.264 | % | at least -1, at most 1 (stretch) | extracted blocks |
| Trim range, half the span between codes 0 and 127 over its middle | 20.16 | 20.17 | 20.18 | % | at least 20 | extracted blocks |
| Largest full-scale change between adjacent trim codes | 0.3977 | 0.3979 | 0.398 | % | at most 0.4 | extracted blocks |
| Dynamic range, 20 Hz to 20 kHz, unweighted, static all-ones code, from .noise | 94.75 | 95.53 | 96.3 | dB | at least 90 | extracted blocks |
| Real-number model against the transistors, nine settled codes | 0.036 | 0.0586 | 0.1082 | %FS | at most 0.2 | model against extracted blocks |
| Conduction gap between the ph1 and ph2 transmission gates, both polarities, each clock edge | 0.7959 | 1.235 | 2.097 | ns | at least 0.5, at most 3 | extracted blocks |
| Bits at taps 1 and 20 that differ from the delayed input | 0 | 0 | 0 |  | at most 0 | extracted blocks |
| Droop of a stored dynamic node over half a clock | 1.857 | 2.321 | 2.321 | mV | at most 50 | extracted blocks |
| On-resistance of the MSB trim unit's gate switch | 47.61 | 116.7 | 282.4 | Ohm | at most 1000 | extracted blocks |
| Lowest tail drain voltage, all ones, code 64 | 0.7727 | 0.9775 | 1.198 | V | at least 0.6 | extracted blocks |
| Lowest Vds of a conducting switch, all ones, code 64 | 0.4003 | 0.4233 | 0.4283 | V | at least 0.3 | extracted blocks |
| Lowest part, below 800 mV, that code 0 still trims | 20.15 | 20.15 | 20.15 | % | at least 20 | extracted blocks |
| Highest part, above 800 mV, that code 127 still trims | 20.2 | 20.2 | 20.2 | % | at least 20 | extracted blocks |
| Time from the reference's edge until the full scale stays within 0.1% of its final value | 42.69 | 42.69 | 43.93 | us | at most 60 | extracted blocks |
| Idle-channel SNR, 20 Hz to 20 kHz, unweighted, static mid-scale pattern (taps 1 to 10 high), from .noise, not the specification's all-ones dynamic range | 102.7 | 103.3 | 103.7 | dB | at least 90 | extracted blocks |
| Step from the settled 4/8 level to the muted output | 0.045 | 0.2041 | 0.2041 | mV | at least -1, at most 1 | extracted blocks |
| In-band peak of the output after mute is released into 50% frames, 20 kHz second-order low-pass | 0.0472 | 0.2131 | 0.2131 | mV | at most 1 | extracted blocks |
| Supply current of the muted macro with the clock stopped low, vdd pin plus reference, code 64 | 227.3 | 227.5 | 231.9 | uA | at most 235 | extracted blocks |
| Supply current of the muted macro with the clock and the reference stopped | 0.0062 | 0.025 | 4.249 | uA | at most 10 | extracted blocks |
| Conduction gap between the ph1 and ph2 transmission gates into the drawn delay line, both polarities, each clock edge | 0.7959 | 1.235 | 2.097 | ns | at least 0.5, at most 3 | extracted blocks |
| Conduction gap between the phases while mute is taken and released at every offset from the clock edges | 0.7838 |  | 0.8354 | ns | at least 0.5, at most 3 | extracted blocks |
| Phase pulses that turn back before the far rail while mute is taken and released at every offset from the clock edges | 0 |  | 0 |  | at most 0 | extracted blocks |
| Step response of the whole drawn macro, largest error against the running sum of the coefficients | 0.0008 | 0.001 | 0.0019 | %FS | at most 0.5 | whole extracted macro |

<!-- end of electrical characteristics -->

The supply currents in the table are at code 64. The tail current is 25 uA x 2550/(251 + c) for trim code c, so a part trimmed to a lower code draws more tail current, 315/251 times that of code 64 at code 0.

The dynamic-range row is the specification's, at the static all-ones code, where the reference's noise reaches one output only. The idle-channel row is the design's own and gives the noise that a listener hears in silence. At the static mid-scale pattern (taps 1 to 10 high, half the tail current each way) the reference's noise reaches both outputs alike and cancels, and the loads give 1.14 to 1.17 uV of what is left. The same CI run gave these figures on the extracted core and loads, against a 400 mV peak sine.

| Corner | Idle-channel noise | Idle-channel SNR | All-ones noise | Dynamic range (all ones) |
|---|---|---|---|---|
| tt | 1.94 uV | 103.3 dB | 4.73 uV | 95.5 dB |
| ss_cold | 2.07 uV | 102.7 dB | 5.18 uV | 94.8 dB |
| ff_hot | 1.85 uV | 103.7 dB | 4.33 uV | 96.3 dB |

The trimmed full-scale drift over temperature is a stretch row and is not met. The loads have a temperature coefficient of about +514 ppm/C in the kit, and nothing compensates it yet, so a part trimmed at 25 C is about 3.3% high at 85 C and 1.1% low at 0 C with a constant reference current. A reference current that tracks the loads' temperature coefficient removes the drift.

These figures come from the model, in the long records of `make records` (doc/records.md), with the model's parameters measured by the model bench on the core's schematic at each corner.

| Parameter | Value | Conditions |
|---|---|---|
| In-band SNR with distortion, 20 Hz to 20 kHz | 64.6 dB | 1 kHz sine at -6 dBFS, second-order noise-shaped PWM, tt |
| In-band SNR without the harmonics | 71.2 dB | same record |
| Second harmonic of the sine | -65.8 dBc | same record, set by the PWM format, equal on the ideal filter |
| PWM carrier at 1.536 MHz | -57.2 dBFS | same record, -57.2 dBFS on the ideal filter |
| Trimmed full scale, 1000 parts | -0.22% to +0.20%, sigma 0.092% | loads spread between ss_cold and ff_hot, mirror mismatch sized from the 30-sample run |
| Untrimmed full scale, 1000 parts | -11.7% to +11.8%, sigma 6.7% | same parts at code 64 |

The in-band SNR is set by the PWM format of the stream, whose pulse centre moves with the duty, and by the noise shaper of the record, not by the macro. The same bits on the ideal filter give the same figures.

## Typical curves

The step response and the settled codes come from the whole macro at tt with every block drawn and extracted and the top level's wires from its extraction, drawn by `make plots` (shape error 0.001 %FS and line error 0.054 %FS, as in the table). The trim curve and the noise density come from the core and loads at each corner, and the sine spectrum from the model.

![Step response](plots/step.png)

![Settled duty codes](plots/codes.png)

![Trim curve](plots/trim.png)

![Output noise density](plots/noise.png)

![Spectrum of a noise-shaped PWM sine](plots/spectrum.png)

## Mute, power-down and release

The delay line is dynamic and holds its bits only while the clock runs, so a stopped clock needs the mute input first. While mute is high the clock generator holds the phases as for a low clock, whatever clk does, and every stage of the line is pulled to the state that 50% frames leave after the second one of a frame: stages 1, 2, 7, 8, 9, 10, 15, 16, 17 and 18 high, the others low. Those taps carry 255 of the 510 coefficient units, so the differential output is zero, every node sits at a rail and the line draws no crossbar current. A latch that is transparent while clk is low takes mute, so a change while clk is high waits for the next falling edge. Change mute only while clk is low.

To power down:

1. Send 50% frames (duty 4/8) for at least 20 clocks, so that the line holds them.
2. Set mute while clk is low, after the falling edge that captures the second one of a frame. The line then already holds the muted pattern, and the output moves only by the muted step in the table.
3. Stop the clock low.
4. Stop the reference current. The macro then draws only its leakage, at most 4.2 uA at ff_hot (muted current with the reference stopped, in the table).

To resume:

1. Start the reference current with the clock stopped and mute high, and wait for the power-up time in the table, at most 43.9 us at the three corners.
2. Start the clock, and clear mute while clk is low.
3. Send the rest of the held frame (two ones, then four zeros), then whole frames. The output then leaves zero without a transient, and the in-band peak of the release in the table is all that is heard.

A stream that resumes at another phase of the frame leaves a short transient in band, so the DSP must keep count of the frame while muted.

## Production trim

The full scale of a part depends on its loads, which move it by about 14% either way over the corners, and on the reference current. You trim every part once at 1.8 V and 25 C.

1. Set the trim code to 64 and hold din high until the output settles. Read v(outp) - v(outn).
2. Hold din low and read v(outp) - v(outn) again.
3. Write the readings into a file, one a line, in any order:

   ```
   code 64
   ones 0.4012
   zeros -0.3995
   ```

4. Run `tclsh trim/trim.tcl READINGS`. It prints the code round((251 + c) S / 0.8 - 251), where c is the code of the readings and S the swing, ones minus zeros. Fuse or store that code.

The procedure stops with a message and no code on a missing, repeated or garbled line, on a swing that is not positive, on a reading code outside 0 to 127 and on a part that needs a code outside 0 to 127. Readings may be taken at any code, because the formula uses the code that the file names. A clock must run during the readings, because the delay line is dynamic.

A stereo part (firdac_stereo) has one trim for both channels and is trimmed on the mean of their swings. Read the second channel in the same two steps and add its readings as ones2 and zeros2, then run `tclsh trim/trim.tcl -channels 2 READINGS`. The procedure stops when either channel's readings are missing, so a part whose second channel was not read gets no code.

## Using the model

models/firdac.sv is a real-number SystemVerilog model of the macro with its ports (clk, din, mute, trim[6:0], and outp and outn as real voltages). At every falling clock edge it shifts din into a 20-bit register. Tap k steers its current I_k into outn for a 1 and into outp for a 0, every current is scaled by W(64)/W(c) for the trim code c, and each output is vdd - R I. The trim law is W(c) = W_0 + the units of every set bit. A latch transparent while clk is low passes mute. While it is high the register holds the state of 50% frames (stages 1, 2, 7 to 10 and 15 to 18 high) and does not shift, and after release it shifts again from the next falling edge. The model reads its parameters at time zero from a text file, named by its PARAMETERS parameter or by the plusarg `+firdac_parameters=FILE`. This one was measured at tt on the core's schematic:

```
vdd 1.8
load_p 1971.7
load_n 1971.7
base_units 251
tap 1 1.192e-06
...
tap 20 1.192e-06
bit_units 0 0.9987
...
bit_units 6 63.92
```

Every name must appear once and every value must be positive, or the model stops with $fatal. The model bench (`signoff sim signoff/firdac.toml model`) writes such a file at each corner, model.params in its run folder, from DC runs of the core and loads. It reads each tap alone at code 64, every tap at once at code 0 and at each single trim bit for the trim law, and each load at 100 uA. The model runs in Icarus Verilog (`iverilog -g2012`) and compiles in Verilator. benches/model_tb.sv shows how to drive it from a file of bits.

The model gives the settled levels only. It has no output pole, no noise, no supply or temperature dependence of its own and no power-up settling of the reference, so use it for the filter's response, spectra, trim and system-level checks, and not for timing or noise.

## Placing the macro

![The assembled macro with its pins](plots/macro.png)

The macro is one hard block, 409.9 um by 718.2 um (0.2944 mm2), drawn by `make layout` into build/layout/firdac.gds, and its abstract view is build/layout/firdac.lef, which Magic writes from the same layout (CLASS BLOCK, no site). Every pin is a rectangle on the left edge, so you place the macro with that edge towards the DSP and the output stage. The LEF covers li1 and metal1 to metal4 with one obstruction each, apart from the pins. Metal5 is left free, so your router may cross the macro there. Cross it with supply straps or static nets only, because the core's tail drains and the reference's gate line lie below.

| Pin | Layer | Edge | From the bottom edge (um) | Gate area (um2) | Diffusion area (um2) |
|---|---|---|---|---|---|
| din | met4 | left | 6.27 to 6.67 | 0.2025 | 0.4461 |
| clk | met2 | left | 10.72 to 11.00 | 0.8955 | 0.2025 |
| mute | met2 | left | 11.18 to 11.46 | 0.2025 | 0.4461 |
| vss | met3 | left | 74.47 to 76.47 | 0.252 | 4295.8 |
| vdd | met3 | left | 80.47 to 82.47 | 0.126 | 266.3 |
| outp | met3 | left | 91.97 to 92.37 | | 33.13 |
| outn | met3 | left | 95.22 to 95.62 | | 33.13 |
| iref | met3 | left | 118.27 to 118.67 | 3265.8 | 375.6 |
| trim0 to trim6 | met2 | left | 340.16 to 340.44 for trim0, then every 14.0 um up to trim6 | 0.3915 each | 0.2025 each |

The positions and areas are those of build/layout/firdac.lef as `make layout` wrote it for the CI run of the table above. Every input that reaches a gate (clk, din, mute and the trim bits) has the kit's diode_pw2nd_05v5 of 0.2025 um2 at its pin, and the LEF gives each pin's gate and diffusion area for your router's antenna check. Magic counts each diode in both figures, so din and mute, which reach only the diffusion of a transmission gate besides their diode, show 0.2025 um2 of gate area. The sign-off runs no antenna rules on the macro.

vdd and vss are each one pin. Inside the macro, the core, the loads and the digital blocks (the delay line and the clock generator) are fed from each pin on straps of their own, so that the line's switching current does not flow in the core's ground, and a substrate tap ring on vss surrounds the delay line and the clock generator. No simulation here models the substrate or the resistance of the straps, so the ring and the separate straps are drawn but not simulated. Connect both pins with short, wide straps. The outputs should see no more than the 2 pF of the operating conditions.

## Layout

![Layout of the drawn blocks](plots/layout.png)

The drawn core dac_core is 404.7 um by 631.3 um (0.2555 mm2). Nine rows of 427 unit places hold a dummy row, three tail rows, the trim row, three tail rows and a dummy row, with every tap and the reference placed in common centroid about the array centre. The 20 switch pairs sit below the array in two banks of ten, and the trim switches and inverters at the left. The loads are drawn as four res_high_po_2p85 of l = 16.07 um side by side, a dummy at each end, in the same orientation inside a substrate guard ring, 14.4 um by 22.6 um. Both vdd heads are joined by a metal1 strap at the heads, and outp and outn leave their heads on metal2, with 48 contacts and vias in each unshared path (0.48 Ohm a load, counted by layout/load.tcl), so that the trim window of about 3.4 Ohm keeps its reach. The delay line is 231.0 um by 34.6 um, two rows of ten stages in the order of the core's two switch banks, with the phase and mute lines along each row and joined at the left end, where the clock generator sits. The clock generator is 74.5 um by 13.4 um, its phase 2 half a mirror image of its phase 1 half, so that both phases see the same wiring.

The top level (layout/firdac.tcl) places the loads in the corner below the trim block with their heads towards the switch banks' output joints, the delay line under the switch banks and the clock generator at the line's first stage. Taps 11 to 20 reach the lower switch bank on metal3 with a metal2 jog, and taps 1 to 10 reach the upper bank on metal4 with a metal2 jog in a channel of their own. The jog tracks stand 1.2 um apart with a vss shield between every two.
