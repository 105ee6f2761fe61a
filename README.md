# Sustrio

Sustrio is a 60 GHz direct-conversion receive channel for the contactless vital-sign radar of a bedside monitor, on IHP SG13G2. A 60 GHz echo at the 50 ohm antenna port is amplified by a two-stage HBT LNA and converted to a differential IF of 100 kHz to 20 MHz by a double-balanced Gilbert mixer. The mixer's LO is made on chip from an external 20 GHz synthesizer by a subharmonic frequency tripler, an npn13G2 pair driven into limiting with a 40 GHz tank at its common node and a 60 GHz band-pass load, followed by a 60 GHz LO amplifier. The tripler and the LO amplifier are drawn in layout as a common-centroid core. A capacitively coupled IF amplifier in sg13_lv MOS follows the mixer. An emitter-follower detector watches the LO amplitude at the mixer, and a level loop compares it with a reference and sets the LO amplifier's bias, so that the LO holds its level over the band (57 to 64 GHz, from a synthesizer at 19 to 21.33 GHz) and the corners. Two test switches route the detector to an analog test pin and inject a tester tone into the IF amplifier.

```
                 LNA                      mixer                      IF amplifier
rf_in ─┤├─[CE cascode]─[CE cascode]─┤├─ rfm ─[RF pair + quad]─ ifm ─┤├─[Miller OTA, CMFB]── if_p / if_n
                                             │ lo_p / lo_n (DC at vcc)               ▲
lo_in_p/n ─┤├─[tripler]─┤├─[LO amplifier]────┴──[detector]──[switch]── atest        │
 20 GHz       40 GHz tank   60 GHz tanks ▲              │         tone ─[switch]─────┘
                                         └──[level loop]┘          det_en, tone_en, vcc_ok ─┘
```

The RF blocks run from vcc = 1.8 V and the IF amplifier from vdd_if = 1.2 V, each within 5%, from -20 to 85 C. Every block is transistor level on the kit's devices. One Delta-Vbe over R bias block feeds them all: constant-gm currents for the LNA, the detector and the IF amplifier, and currents flat over temperature for the LO chain and the mixer, none of them following vcc. The coils are a lumped subcircuit with Q = 12 at each coil's own working frequency, since the kit has no inductor model.

## Results

Figures from `signoff run signoff/sustrio.toml` and `signoff run signoff/lo_core.toml` in the clean-clone CI run of this tree on 2026-12-22. The tripler and the LO amplifier are simulated as extracted from their layout (capacitance only) in every bench, and every other block as its schematic with estimated wire loads. The channel gain and compression come from the Verilog-A model, whose parameters are fitted from block runs at the same corner. Where a row has mismatch samples the worst sample is given. The datasheet, `doc/datasheet.rst`, gives every figure with the run that made it, the curves, the pins and the test port's sequence.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| channel_typical: conversion gain to the mixer output, 250 MHz IF | at least 8 dB | 16.6 | | | met |
| cg_mixer: the same at every corner | at least 8 dB | 16.6 | 13.6 | 18.5 | met, extracted LO core |
| vce_max: largest HBT collector-emitter voltage | at most 1.5 V | 1.26 | 1.18 | 1.35 | met, extracted LO core |
| power, both supplies | at most 70 mW | 41.6 | | | met |
| hrr2: second-harmonic rejection at the LO amplifier output | at least 25 dB | 39.7 | 39.2 | 40.7 | met, extracted |
| hrr2_mismatch: the same, 20 samples at tt | at least 25 dB | 39.0 worst | | | met, extracted |
| hrr1: fundamental rejection (stretch) | at least 30 dB | 46.5 | 44.3 | 41.1 | met, extracted |
| lna_nf: LNA noise figure (stretch), with the source's noise taken at the corner's temperature, not at 290 K | at most 7 dB | 4.4 | 5.3 | 3.9 | met, schematic |
| ifamp_hd3: HD3 at 0.8 Vpp, 2 MHz | at most -60 dBc | -74.4 | -77.3 | -71.4 | met, schematic |
| ifamp_pm: differential loop phase margin | at least 60 deg | 68.2 | 68.8 | 68.1 | met, schematic |
| cmfb_pm: common-mode loop phase margin | at least 45 deg | 55.6 | 57.2 | 56.8 | met, schematic |
| ifamp_startup: error 50 us after the vdd_if ramp | at most 50 mV | 5.3 | 2.2 | 19.3 | met, schematic |
| detector: det step from 0.085 to 0.17 V peak a side of LO, read at atest, worst of both ends of vcc and of temperature | at least 40 mV | 46.2 | 44.8 | 48.3 | met, schematic |
| hrr2 in signoff/lo_core.toml, the drawn core alone | at least 25 dB | 39.7 | 39.2 | 40.7 | met, extracted; DRC and LVS clean |
| channel_cg: channel gain at a 20 MHz IF | at least 20 dB | 29.8 | 26.6 | 32.0 | met, model |
| ip1db: input 1 dB compression point | at least -27 dBm | -24.3 | -23.1 | -25.4 | met, model |
| model_agreement: model against transistors, mixer output at 250 MHz | at most 1.0 dB | 0.54 | 0.72 | 0.47 | met, model and extracted LO core |
| logic_bench: failed checks of the test port around the model | 0 | 0 | | | met, RTL and model |
| logic_reset: unknown outputs after reset | 0 | 0 | | | met, RTL in Icarus |
| flow_routed: routing, DRC and antenna violations | 0 | 0 | | | met, routed test port |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5% derate | at least 0 ns | 14.99, 0.18 | | | met, routed test port |

The project's own rows:

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| cg_mixer_57, cg_mixer_64: mixer-output gain at 57.25 and 64 GHz | at least 10 dB | 16.5, 16.2 | 13.6, 12.9 | 18.4, 18.4 | met |
| lo_level: LO at the mixer, peak a side, 60 GHz, loop closed | 0.15 to 0.19 V | 0.171 | 0.163 | 0.177 | met |
| lo_level_low: the same at 57.24 GHz | 0.15 to 0.19 V | 0.163 | 0.156 | 0.169 | met |
| lo_level_high: the same at 63.99 GHz | 0.15 to 0.19 V | 0.181 | 0.151 | 0.258 | open at fast_hot |
| lo_level_high_weak: the same with the 20 GHz at -3 dBm | 0.15 to 0.19 V | 0.178 | 0.138 | 0.222 | open at slow_cold and fast_hot |
| lo_loop_range_low, lo_loop_range_high: control left to spare at 57.24 and 63.99 GHz | at least 25% | 39, 85 | 44, 9 | 20, 100 | open at fast_hot (low) and slow_cold (high) |
| lo_loop_overshoot, lo_loop_settle: the detector's sense tap after a step of the loop's reference | at most 20%, 20 ns | 9.7, 7.7 | 2.0, 8.9 | 7.0, 7.5 | met |
| lo_loop_startup: LO pull-in after power-up, 20 GHz applied before and after | at most 10% | 0.77 | 0.10 | 0.06 | met |
| compression_agreement: gain fall at -27 and -23 dBm, model against transistors | at most 0.5 dB | 0.06 | 0.11 | 0.02 | met, model and extracted LO core |
| lna_s11: worst input match over 57 to 64 GHz | at most -10 dB | -16.3 | -16.3 | -14.0 | met |
| lo_screen: fall of the vcc current when the 20 GHz is applied | at least -0.4 mA | 0.98 | 0.24 | 1.21 | met |
| vbc_max: largest forward HBT base-collector voltage | at most 0.4 V | 0.26 | 0.30 | 0.28 | met |
| channel_if_cm: IF output common mode in the channel run | 0.5 to 0.7 V | 0.60 | 0.56 | 0.65 | met |
| lo_spur: rest at lo_p off the 20 GHz harmonics | at most -30 dB | -47.3 | -53.7 | -49.1 | met, extracted |
| trip_regulator, loamp_regulator: overshoot after a 20 uA load step | at most 10% | 0.8, 0.0 | 0.1, 0.0 | 1.6, 0.1 | met, extracted |
| bias_startup_step, _fast, _slow: bias error 5 us after a vcc step, 1 us and 1 ms ramps | at most 2% | under 0.001 | under 0.001 | under 0.001 | met |
| bias_ringing_step, _fast: dip below the settled bias current | at most 1% | under 0.01 | under 0.02 | under 0.001 | met |
| bias_startup_draw: start-up circuit current once running | at most 2 uA | 0.49 | 0.37 | 0.58 | met |
| ifamp_tail_margin: input pair's tail sink above its saturation voltage | at least 0 mV | 104 | 45 | 158 | met |
| ifamp_startup_vcc_last: start-up error with vcc ramped last | at most 50 mV | 5.3 | 2.1 | 19.3 | met |
| ifamp_startup_mismatch: start-up error, 10 samples at tt | at most 50 mV | 15.6 worst | | | met |
| ifamp_vccramp: start-up error with a 1 ms vcc ramp | at most 50 mV | 11.2 | 3.7 | 24.5 | met |
| ifamp_settle: error after 20 ms idle | at most 50 mV | 4.7 | 3.7 | 19.7 | met |
| ifamp_recovery_gain: pilot gain change 50 us after an echo and a vcc step | within 1 dB | -0.06 | -0.02 | -0.15 | met |
| ifamp_recovery_cm: output common-mode error at the same times | at most 50 mV | 18.7 | 9.9 | 28.5 | met |
| ifamp_servo_overshoot: gate servo overshoot after a 100 pA leakage step | at most 10% | under 0.001 | under 0.001 | under 0.001 | met |
| ifamp_servo_settle: gate servo settling after the same step | at most 10 ms | 0.46 | 0.90 | 0.22 | met |
| tone_gain: tester tone to the IF output, over the tone's EMF, which the high-impedance tone pin sees whole | -3 to 3 dB | -0.08 | -0.07 | -0.07 | met |
| testmode_tone_gain: the same on the whole channel, set by the test port's RTL, over the tone's EMF, which the high-impedance tone pin sees whole | -3 to 3 dB | -0.08 | -0.07 | -0.07 | met, extracted LO core |
| testmode_atest: atest against det in test mode, 1 Mohm and 20 pF meter | at most 2 mV | 0.11 | 0.39 | 0.07 | met, extracted LO core |

The level loop holds the LO at the mixer within 0.15 to 0.19 V at 57.25 and 60.25 GHz at the three corners and at 64 GHz at tt and slow_cold, but it moves only the LO amplifier's base bias: at 64 GHz at fast_hot the LO amplifier's current cannot fall below what the lo3 peaks rectify into it, and with the 20 GHz at -3 dBm at slow_cold the control reaches the top of its range. These four rows are open on `signoff/pending`, so `signoff run signoff/sustrio.toml` ends SIGNOFF OPEN. The crossings of the kit's independent corners and what was run there are in `doc/corners.rst`. Over them the level loop's set point moves with temperature (0.144 to 0.201 V at 60 GHz), and the mixer-output gain window of 10 to 18.5 dB is estimated from the lna and mixer benches and not yet confirmed by channel runs, so both stand on `signoff/pending` with their figures, as do the IF amplifier's input noise and pseudo-resistance.

The drawn LO core (tripler above, LO amplifier below), from `make datasheet`:

![LO core layout](doc/lo_core.png)

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice with its d_cosim bridge to Icarus, xschem, Magic, netgen, KLayout with its Python module, OpenVAF, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 and `signoff`, the sign-off tool that judges every row of the specification against the benches. The main commands are:

```
make channel    # netlists every leaf, draws the LO core and runs the whole-channel bench at tt
make test       # installs pytest, numpy and matplotlib if needed, and runs the project's tests
make signoff    # every bench at every corner, on the extracted LO core
make datasheet  # the datasheet's curves and figure table, from the last make signoff
```

`make sim BENCH=lochain CORNER=slow_cold` runs one bench at one corner while designing. `make model` compiles the Verilog-A model and `make rtl` lints and compiles the test port. `make layout` draws the LO core into build/layout, and `signoff run signoff/lo_core.toml` checks it in DRC and LVS and runs its hrr2 row. `make crossed` runs the channel at 57.25, 60.25 and 64 GHz and with the LO 3 dB low, the LO chain at the band edges, each block's shortest bench and the model at the sixteen crossings of `crossed/crossed.toml`, about 30 CPU-minutes a crossing, so plan for more than an hour on 8 cores (`JOBS=8`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| xschem | the leaf schematics, drawn in xschem (the sources), and the symbols of the coil, the OTA and the IF feedback network |
| spice | the coil subcircuit and the SPICE levels above the leaves (lo_chain, sustrio) |
| layout | the Magic Tcl script that draws the LO core, and the step that adds the resistors' EXTBlock layer to its GDS |
| model | the Verilog-A model, one module a block, and the subcircuit that joins them with the ports of sustrio |
| rtl | the serial test port in SystemVerilog |
| flow | the test port's configuration, constraints and hooks for the kit's OpenROAD flow |
| benches | ngspice testbenches, the block runs that feed the model (benches/model) and the test port's reset bench |
| scripts | the channel bench's measurement, the model's fit and benches, the logic bench, the reset test, the flow script, the datasheet's curves and the layout picture |
| signoff | the sign-off configurations (sustrio, lo_core), the locked limits and the pending list |
| crossed | the configuration of the crossed corners for `make crossed` |
| tests | tests of the project's own scripts with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | the datasheet with its curves, the test port, design review, design failures, crossed corners, the drawn LO core and its picture |

## Blocks

| cell | form | ports |
|---|---|---|
| lna | xschem | rf_in rfm vcc gnd bias |
| tripler | xschem, drawn | lo_in_p lo_in_n lo3_p lo3_n tail_top tail_bot vcc gnd bias |
| lo_amp | xschem, drawn | lo3_p lo3_n lo_p lo_n vcc gnd bias |
| mixer | xschem | rfm lo_p lo_n ifm_p ifm_n vcc gnd bias |
| ota | xschem | in_p in_n ref hold hold_b bias cm_in out_p out_n cm_out vdd gnd |
| ifamp_fb | xschem | ifm_p ifm_n tone_in gp gn fb_p fb_n ref pre pre_b hold hold_b ibias vdd_if gnd |
| ifamp | xschem | ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if gnd ibias |
| detector | xschem | lo_p lo_n det sense vcc gnd bias |
| lo_loop | xschem | sense ib ctl vcc vdd_if gnd |
| test_switch | xschem | in out en vdd_if gnd |
| bias | xschem | ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if gnd |
| lo_chain | SPICE | lo_in_p lo_in_n lo_p lo_n vcc gnd ib_trip ib_loamp |
| sustrio | SPICE | rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if gnd |
| test_port | SystemVerilog | sclk sdi sen rst_n sdo det_en tone_en |
| sustrio_model | SPICE of Verilog-A modules | the ports of sustrio |

The bias block is a Delta-Vbe over R core (npn13G2 1x and 8x over 5.4 kohm of rppd) with a start-up circuit and cascoded hv PMOS outputs from vcc. At 27 C it sources 100 uA into each RF block's bias pin, where a diode-connected npn13G2 copies it into the block's own tails and base feeds, and 20 uA into the IF amplifier's ibias pin. ib_lna, ib_det and ib_if are constant-gm currents (84 and 119.5 uA at -20 and 85 C), so that a gain set by an rppd load holds over temperature and the resistor corner. ib_trip, ib_loamp and ib_mix are flat over temperature, because the LO chain's limiting amplitude is a current times a coil's impedance, and the linear range of the mixer's lightly degenerated RF pair is its current times its degeneration, which a constant-gm current lets fall at cold. Inside the LNA a resistor from the bias pin to ground takes 55% of ib_lna at 27 C and less when hot, so the LNA's stages run at about half their typical current at -20 C and 1.6 times at 85 C. That narrows the LNA's gain spread, because its gain at 60 GHz rises with the transistors' speed, which is highest when they are cold. The mixer's quad takes the LO through 0.6 pF a side, with its bases a drop of about 65 mV below vcc made from the same current as the loads' drop, so that the LO peaks leave its base-collector junctions under 0.4 V forward.

The IF amplifier is the OTA, its feedback network ifamp_fb (input and feedback capacitors, pseudo-resistors with their gate servo, precharge and output shorts, tone capacitor, reference) and the power-on timer. The loop and noise benches instantiate ota and ifamp_fb as they stand in the product.

The detector's two followers charge a 0.5 pF hold node at the LO peaks of both sides. A divider from the hold node gives det, 0.76 of it, for the test switch, and a sense tap at 0.66 of it for the level loop. det has no ripple capacitor of its own, because one there slows the sense tap's response and costs the loop phase; the meter's 20 pF filters atest.

The LO level loop (lo_loop) holds the LO at the mixer near 0.17 V peak a side. A replica of the detector's follower at no LO, its divider and a flat step current make a reference that follows the detector's own offset over temperature, and a two-stage Miller integrator on vdd_if compares the sense tap with it and sets a control current of 0 to about 330 uA into the LO amplifier's bias pin, whose base bias and tail follow it. ib_loamp feeds the loop, not the LO amplifier. The integrator crosses over near 40 MHz, so that a step settles in about 10 ns and the loop's rows can be simulated at 60 GHz steps. With no 20 GHz at the input the loop drives its control to the top of its range.

The tripler's tail coil sits between tail_top and tail_bot, and its 60 GHz load coils and the LO amplifier's tank coils run from lo3 and from lo_p and lo_n to vcc, all in lo_chain, so that the two drawn cells hold no coils. Their pins are on TopMetal2 at the cell edge. `doc/lo_core.rst` describes the layout.

vcc_ok is raised by the controller once both supplies are within 5%. The IF amplifier holds its inputs at its 0.6 V reference and shorts its outputs for about 5 us after vcc_ok rises. det_en and tone_en sit at their reset value (low) in normal operation. The tester tone is applied at 0 V DC, because the tone switch grounds its output while it is off.

## Verification

`signoff run signoff/sustrio.toml` runs every bench at tt, slow_cold and fast_hot, the rows with samples under fixed-seed mismatch at tt, and the benches without corners once, then the five planted faults. In the `.ci/run` of a clean clone of this tree on 2026-12-22, on an 8-core machine with nothing else running, the sign-off run took 25 min 26 s of wall time and about 150 CPU-minutes with `-j 8`, `signoff run signoff/lo_core.toml` 1 min 24 s, and the whole `.ci/run` with the build and the tests 27 min 13 s, within its 30-minute aim. The times below are the wall time of each run in that sign-off run, taken from its run folder, with eight runs sharing the cores. The level loop needs 24 ns of LO chain and 22 ns of channel at 60 GHz steps to pull in, which sets most of the total.

| bench | rows | what it runs | runs | longest run | all runs |
|---|---|---|---|---|---|
| channel | channel_typical, cg_mixer, vce_max, power, vbc_max, channel_if_cm | sustrio on transistors, -40 dBm at 60.25 GHz and a 0 dBm 20 GHz LO from ground-referenced 50 ohm sources, 22 ns; DFT of the last 8 ns at 250 MHz by `scripts/measure.py`, which also takes every HBT's extremes | 3 | 166 s | 447 s |
| channel_57 | cg_mixer_57 | the same at 57.25 GHz with the LO at 19 GHz | 3 | 154 s | 416 s |
| channel_64 | cg_mixer_64 | the same at 64 GHz with the LO at 21.25 GHz | 3 | 156 s | 443 s |
| channel_lo3 | none | the same at 60.25 GHz with the 20 GHz at -3 dBm | not run by signoff | | |
| lochain | hrr2, hrr2_mismatch, hrr1, lo_spur, lo_level | lo_chain with its coils and the level loop, the mixer's LO port and the detector as load, 24 ns; DC operating point and extremes of every HBT in the log | 23 | 85 s | 1648 s |
| lochain_low | lo_level_low, lo_loop_range_low | the same at 19.08 GHz | 3 | 79 s | 222 s |
| lochain_high | lo_level_high, lo_loop_range_high | the same at 21.33 GHz | 3 | 79 s | 228 s |
| lochain_high_weak | lo_level_high_weak | the same at 21.33 GHz with the 20 GHz at -3 dBm | 3 | 80 s | 228 s |
| lo_loop_step | lo_loop_overshoot, lo_loop_settle | the LO chain and loop at 20 GHz, a 10 uA step into the loop's reference at 16 ns | 3 | 140 s | 368 s |
| lo_loop_startup | lo_loop_startup | two 40 ns pull-ins at 60 GHz steps, from the state without LO and from a discharged integrator with the LO present | 3 | 274 s | 714 s |
| lo_screen | lo_screen | the LO chain, loop, detector, mixer and bias, 24 ns with the 20 GHz and 2 us without it; vcc current of each | 3 | 80 s | 212 s |
| bias_loops | trip_regulator, loamp_regulator | the LO chain at its DC bias, 20 uA load steps on the tripler's pair bias and the LO amplifier's base bias | 3 | 9 s | 27 s |
| bias_startup | bias start-up, ringing and draw rows | the bias block on its block loads after a 1 ns vcc step and 1 us and 1 ms ramps | 3 | 9 s | 26 s |
| lna | lna_nf, lna_s11 | lna with the mixer as load: .ac from 57 to 64 GHz with S11, .noise and a compression sweep | 3 | 37 s | 102 s |
| mixer | none | mixer through the LNA at -27 dBm, 10 ns, conversion gain and compression | not run by signoff | | |
| ifamp | ifamp_hd3 | ifamp from the mixer's output impedance at the settled gate level, 2 MHz at 0.8 Vpp past the precharge, and the 20 MHz gain | 3 | 33 s | 93 s |
| ifamp_noise | none | .noise of the OTA in its feedback network at the settled gate level | not run by signoff | | |
| ifamp_loop | ifamp_pm, cmfb_pm, ifamp_tail_margin | differential and common-mode loop gain of ota and ifamp_fb at the settled gate level, and the tail sink's headroom | 3 | 2 s | 5 s |
| ifamp_startup | ifamp_startup, ifamp_startup_vcc_last, ifamp_startup_mismatch | 1 us ramp of vdd_if with vcc up, and a run with vcc ramped last | 13 | 7 s | 91 s |
| ifamp_vccramp | ifamp_vccramp | vcc ramped over 1 ms with vdd_if up, vcc_ok raised at 95% | 3 | 7 s | 21 s |
| ifamp_settle | ifamp_settle | 20 ms idle after power-up, then 2 MHz gain | 3 | 5 s | 15 s |
| ifamp_recovery | ifamp_recovery_gain, ifamp_recovery_cm | a 0.15 V echo a side for 10 us at the mixer output and a 5% vcc step, with a 2 MHz pilot | 3 | 45 s | 127 s |
| ifamp_servo | ifamp_servo_overshoot, ifamp_servo_settle | a 100 pA leakage step out of each gate after the servo has settled, against a run without it | 3 | 10 s | 29 s |
| ifamp_tone | tone_gain | 1 MHz tester tone through the closed test switch | 3 | 10 s | 30 s |
| detector | detector | LO port at 0.085 and 0.17 V peak a side through a tank tuned to gnd, mixer attached, det through the closed test switch to the 1 Mohm and 20 pF meter started at its settled level, 6 ns a level, at both ends of vcc and of temperature at each corner | 12 | 30 s | 327 s |
| testmode | testmode_tone_gain, testmode_atest | sustrio in test mode with the LO off, the test port's RTL in Icarus through d_cosim loading 1010_0011 at 10 MHz, tone and atest read 0.1 ms later | 3 | 24 s | 72 s |
| model | channel_cg, ip1db | `scripts/model.py model`: block runs of lna, mixer (four drives), lo_chain with the loop, ifamp, detector and both switches, the fit, then the Verilog-A channel at a 20 MHz IF, a drive sweep and the IF amplifier model's .ac | 3 | 194 s | 536 s |
| agreement | model_agreement, compression_agreement | the same block runs and model at a 250 MHz IF, and the channel deck on transistors at -40, -27 and -23 dBm, 6 ns each with the loop started where the block run left it | 3 | 303 s | 823 s |
| logic | logic_bench | the block runs at tt, a model run with the controls forced, and the RTL through d_cosim around the model for nine commands | 1 | 144 s | 144 s |
| reset | logic_reset | `benches/test_port_reset.sv` in Icarus, 26 checks after reset | 1 | 0 s | 0 s |
| flow | flow_routed, flow_setup, flow_hold | `scripts/flow.py`: the kit's OpenROAD flow, fill, the platform's full KLayout deck and OpenROAD timing at the slow and fast corners | 1 | 99 s | 99 s |

Five faults are planted in copies of the project by the [[fault]] entries: the OTA's Miller capacitors drawn at a tenth of their area (`tests/faults/miller_cap_tenth.patch`, caught by ifamp_pm), the IF amplifier's input and feedback capacitors swapped (`tests/faults/if_caps_swapped.patch`, caught by channel_cg through the ifamp block run that feeds the model), the test port's key compared on bits 3:0 (`tests/faults/key_wrong_bits.patch`, caught by logic_bench and, built into the RTL of the test-mode run, by testmode_tone_gain) an off-by-one in the layout script's pair placement (`tests/faults/row_half_off_by_one.patch`, caught by LVS), and the LO amplifier's tail resistor drawn at half its width in the layout script and the schematic (`tests/faults/loamp_tail_half.patch`, caught by lo_screen through the extracted cell).

`make test` runs the tests of the project's own measurements and fits (the channel measurement, the model's fits, the logic bench's checks, the reset test's and the flow's report readers, the datasheet's noise estimate), on inputs with known answers and on broken inputs. The design review of the plan, of the first landing, of the revised bias and of the cases found since is in `doc/design_review.rst`, and the failures met on the way, with their causes and fixes, in `doc/failures.rst`.
