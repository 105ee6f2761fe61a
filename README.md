# Sustrio

Sustrio is a 60 GHz direct-conversion receive channel for the contactless vital-sign radar of a bedside monitor, on IHP SG13G2. A 60 GHz echo at the 50 ohm antenna port is amplified by a two-stage HBT LNA and converted to a differential IF of 100 kHz to 20 MHz by a double-balanced Gilbert mixer. The mixer's LO is made on chip from an external 20 GHz synthesizer by a subharmonic frequency tripler, an npn13G2 pair driven into limiting with a 40 GHz tank at its common node and a 60 GHz band-pass load, followed by a 60 GHz LO amplifier. A capacitively coupled IF amplifier in sg13_lv MOS follows the mixer. An emitter-follower detector watches the LO amplitude, and two test switches route it to an analog test pin and inject a tester tone into the IF amplifier.

```
                 LNA                      mixer                      IF amplifier
rf_in ─┤├─[CE cascode]─[CE cascode]─┤├─ rfm ─[RF pair + quad]─ ifm ─┤├─[Miller OTA, CMFB]── if_p / if_n
                                             │ lo_p / lo_n (DC at vcc)               ▲
lo_in_p/n ─┤├─[tripler]─┤├─[LO amplifier]────┴──[detector]──[switch]── atest        │
 20 GHz       40 GHz tank   60 GHz tanks                          tone ─[switch]─────┘
                                                          det_en, tone_en, vcc_ok ─┘
```

The RF blocks run from vcc = 1.8 V and the IF amplifier from vdd_if = 1.2 V, each within 5%, from -20 to 85 C. Every block is transistor level on the kit's devices. The coils are a lumped subcircuit with Q = 12 at each coil's own working frequency, since the kit has no inductor model.

## Results

Figures from `signoff run signoff/sustrio.toml` (run of 2026-12-20, schematic netlists with estimated wire loads, no layout yet). Worst is the worst value over the three corners, or over the mismatch samples where the row has them.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| channel_typical: conversion gain to the mixer output, 250 MHz IF | at least 8 dB | 14.7 | | | met |
| cg_mixer: the same at every corner | at least 8 dB | 14.7 | 13.5 | 15.0 | met, schematic LO core |
| vce_max: largest HBT collector-emitter voltage | at most 1.5 V | 1.26 | 1.27 | 1.35 | met |
| power, both supplies | at most 70 mW | 39.5 | | | met |
| hrr2: second-harmonic rejection at the LO amplifier output | at least 25 dB | 42.3 | 43.1 | 40.9 | met, schematic LO core |
| hrr2_mismatch: the same, 20 samples at tt | at least 25 dB | 40.5 worst | | | met, schematic LO core |
| hrr1: fundamental rejection (stretch) | at least 30 dB | 44.4 | 44.3 | 37.8 | met |
| lna_nf: LNA noise figure (stretch) | at most 7 dB | 4.6 | 5.3 | 4.1 | met |
| ifamp_hd3: HD3 at 0.8 Vpp, 2 MHz | at most -60 dBc | -70.3 | -75.4 | -65.0 | met |
| ifamp_pm: differential loop phase margin | at least 60 deg | 68.2 | 68.6 | 68.8 | met |
| cmfb_pm: common-mode loop phase margin | at least 45 deg | 73.4 | 52.3 | 77.1 | met |
| ifamp_startup: error 50 us after the vdd_if ramp | at most 50 mV | 6.3 | 1.8 | 16.0 | met |
| detector: det step for a 6 dB LO step, read at atest | at least 40 mV | 64.7 | 56.4 | 52.9 | met |
| channel_cg, ip1db, model_agreement | | | | | model not built |
| logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | | | | | test port not built |

The rows that name the extracted tripler and LO amplifier (cg_mixer, hrr2, hrr2_mismatch) are met on their schematics. The drawn cells are not built yet, so these rows have not been run on an extracted netlist.

The project's own rows:

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| vbc_max: largest forward HBT base-collector voltage | at most 0.4 V | 0.41 | 0.39 | 0.43 | missed, pending |
| channel_if_cm: IF output common mode in the channel run | 0.5 to 0.7 V | 0.60 | 0.55 | 0.64 | met |
| ifamp_startup_vcc_last: start-up error with vcc ramped last | at most 50 mV | 6.3 | 1.8 | 16.0 | met |
| ifamp_startup_mismatch: start-up error, 10 samples at tt | at most 50 mV | 14.9 worst | | | met |
| ifamp_vccramp: start-up error with a 1 ms vcc ramp | at most 50 mV | 10.5 | 5.0 | 19.6 | met |
| ifamp_settle: error after 20 ms idle | at most 50 mV | 3.7 | 12.1 | 15.0 | met |
| tone_gain: tester tone to the IF output | -3 to 3 dB | -0.17 | -0.11 | -0.28 | met |

The channel's gain to the IF amplifier's output at 250 MHz is 18.4 dB at tt (channel bench, `cg_if_db`), where the IF amplifier is past its own bandwidth. The LNA's and mixer's own figures, the IF amplifier's noise and the LO levels are in the bench logs under `build/signoff/sustrio/spec`.

Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Python 3 and `signoff`, the sign-off tool that judges every row of the specification against the benches. Two commands do all the set-up and the main work:

```
make channel    # netlists every leaf and runs the whole-channel bench at tt, printing its figures
make test       # installs pytest and numpy if needed, and runs the project's tests
```

`make sim BENCH=lochain CORNER=slow_cold` runs one bench at one corner while designing. `make signoff` runs every bench at every corner. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| schematics | device tables of the leaf cells, one file a cell, with the reason for each size |
| xschem | the leaf schematics written from those tables by `scripts/schematic.py`, and the coil symbol |
| spice | the coil subcircuit and the SPICE levels above the leaves (lo_chain, sustrio) |
| benches | ngspice testbenches, one a signoff bench |
| scripts | the schematic writer and the channel bench's measurement |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the project's own scripts, with their inputs in tests/cases |
| doc | design review and design failures |

The leaf schematics are generated files. Edit `schematics/CELL.py` and run `make schematics`, which rewrites `xschem/CELL.sch`; signoff's rebuilt check fails while a committed schematic differs from its table.

## Blocks

| cell | form | ports |
|---|---|---|
| lna | xschem | rf_in rfm vcc gnd bias |
| tripler | xschem | lo_in_p lo_in_n lo3_p lo3_n tail_top tail_bot vcc gnd bias |
| lo_amp | xschem | lo3_p lo3_n lo_p lo_n vcc gnd bias |
| mixer | xschem | rfm lo_p lo_n ifm_p ifm_n vcc gnd bias |
| ota | xschem | in_p in_n ref hold hold_b bias cm_in out_p out_n cm_out vdd gnd |
| ifamp | xschem | ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if gnd ibias |
| detector | xschem | lo_p lo_n det vcc gnd bias |
| test_switch | xschem | in out en vdd_if gnd |
| bias | xschem | ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if gnd |
| lo_chain | SPICE | lo_in_p lo_in_n lo_p lo_n vcc gnd ib_trip ib_loamp |
| sustrio | SPICE | rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if gnd |

The bias block sources 100 uA from vcc into each RF block's bias pin, where a diode-connected npn13G2 copies it into the block's own tails and base feeds, and 20 uA into the IF amplifier's ibias pin. The tripler's tail coil sits between tail_top and tail_bot, and its 60 GHz load coils and the LO amplifier's tank coils run from lo3 and from lo_p and lo_n to vcc, all in lo_chain, so that the two cells can be drawn without coils.

vcc_ok is raised by the controller once both supplies are within 5%. The IF amplifier holds its inputs at its 0.6 V reference and shorts its outputs for about 5 us after vcc_ok rises. det_en and tone_en sit at their reset value (low) in normal operation. The tester tone is applied at 0 V DC, because the tone switch grounds its output while it is off.

## Verification

`signoff run signoff/sustrio.toml` runs every bench at tt, slow_cold and fast_hot, and the rows with samples under fixed-seed mismatch at tt. A whole run took 5 min 33 s of wall time and 34 CPU-minutes with `-j 7` on 8 cores (run of 2026-12-20). The times below are the wall time of each ngspice run, taken from its run folder, with one run a core.

| bench | rows | what it runs | runs | longest run | all runs |
|---|---|---|---|---|---|
| channel | channel_typical, cg_mixer, vce_max, power, vbc_max, channel_if_cm | sustrio on transistors, -40 dBm at 60.25 GHz and a 0 dBm 20 GHz LO from ground-referenced 50 ohm sources, 10 ns; DFT of the last 8 ns at 250 MHz by `scripts/measure.py` | 3 | 142 s | 377 s |
| lochain | hrr2, hrr2_mismatch, hrr1 | lo_chain with its coils, the mixer's LO port and the detector as load, 2 ns; DC operating point of every HBT in the log | 23 | 8 s | 147 s |
| lna | lna_nf | lna with the mixer as load: .ac, .noise and a compression sweep | 3 | 44 s | 114 s |
| mixer | none | mixer through the LNA at -27 dBm, 10 ns, conversion gain and compression | not run by signoff | | |
| ifamp | ifamp_hd3 | ifamp from the mixer's output impedance, 2 MHz at 0.8 Vpp, past the precharge; .noise of the OTA | 3 | 256 s | 598 s |
| ifamp_loop | ifamp_pm, cmfb_pm | differential and common-mode loop gain of the OTA in the same feedback network | 3 | 1 s | 3 s |
| ifamp_startup | ifamp_startup, ifamp_startup_vcc_last, ifamp_startup_mismatch | 1 us ramp of vdd_if with vcc up, and a run with vcc ramped last | 13 | 14 s | 156 s |
| ifamp_vccramp | ifamp_vccramp | vcc ramped over 1 ms with vdd_if up, vcc_ok raised at 95% | 3 | 4 s | 10 s |
| ifamp_settle | ifamp_settle | 20 ms idle after power-up, then 2 MHz gain | 3 | 11 s | 30 s |
| ifamp_tone | tone_gain | 1 MHz tester tone through the closed test switch | 3 | 17 s | 50 s |
| detector | detector | LO port at 0.1 and 0.2 V peak a side through the tank, mixer attached, det through the closed test switch to the 1 Mohm and 20 pF meter | 3 | 207 s | 554 s |

The model, agreement, logic, reset and flow benches, the drawn LO core and the planted faults are not built yet and stand in `signoff/pending`. The crossed corners (1.89 V at -20 C, slow at 85 C, and passives against transistors) have not been run.

`make test` runs the tests of the schematic writer and of the channel measurement, on signals with known answers and on broken inputs. The design review of the plan and of the cases found since is in `doc/design_review.rst`, and the failures met on the way, with their causes and fixes, in `doc/failures.rst`.
