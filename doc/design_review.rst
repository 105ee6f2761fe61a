Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan, and a second reading of the plan added four cases. The first landing of the channel was then reviewed as a design, and the revised bias that this asked for was reviewed once more. The landings that closed the corners, drew the LO core and brought the model were reviewed as a design too, together with the plan for gain over the band and the crossed set. Each finding is kept here with the run that covers it in this project. A fix that falls short of its plan target is named with its figures on the pending list.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - The LO amplifier was DC coupled to the tripler, whose tank holds lo3 at vcc, so its input devices sat at a Vce near zero and no LO reached the mixer.
     - lo3 is AC coupled into lo_amp through cap_cmim, and the lo_amp bases are biased from a Vbe replica with the cascode bases at vcc.
     - lochain bench (LO amplitude and HRR2, with the DC operating point of every HBT in its log) and channel bench, at every corner
   * - R2
     - serious
     - With the LO port at 1.5 V the mixer's RF pair reached a forward Vbc near 0.57 V at slow_cold, which is quasi-saturation.
     - LO port DC at vcc, LO 0.2 V peak a side, load drop at most 0.15 V, emitter node near 0.15 V, low current density in the stack.
     - channel bench prints the largest forward Vbc of any HBT beside vce_max, and the project row vbc_max holds it to 0.4 V at every corner
   * - R3
     - fatal
     - The IF amplifier's input common mode was set only through the DC feedback, so 50 us after the supply ramp the inputs sat near 0.3 V with the pair off.
     - MOS pseudo-resistors of at least 5 Gohm and precharge switches to the 0.6 V reference, held for about 5 us.
     - ifamp_startup bench, both runs (vdd_if ramped with vcc up, and vcc ramped last)
   * - R4
     - serious
     - The stage compression points did not combine to the planned input 1 dB point, which missed the ip1db row at the highest-gain corner.
     - LNA output 1 dB point of at least 300 mV and mixer input 1 dB point of at least 170 mV, combined as 1/V^2.
     - model bench (ip1db row, with the LNA's and the mixer's compression taken from their block runs at the same corner) at every corner; the LNA's output 1 dB point falls short of 300 mV at slow_cold and stands on the pending list
   * - R5
     - serious
     - The 50 ohm LO terminations had no DC block, so ground-referenced sources drew 13.5 mA a side and failed the power row.
     - A series cap_cmim at lo_in_p, lo_in_n and rf_in.
     - channel bench power row, with ground-referenced 50 ohm sources
   * - R6
     - serious
     - A loop crossover near 20 MHz left 19 dB of channel gain at 20 MHz at slow_cold.
     - Crossover of at least 60 MHz at slow_cold with a feedback factor near 0.15, and pseudo-resistors with little capacitance.
     - ifamp_loop bench (phase margin and crossover), and the 20 MHz gain printed by the ifamp bench
   * - R7
     - serious
     - Tank detuning of up to 5% at the capacitor corners cost about 4 dB a tank, which took HRR2 to 22 to 26 dB at slow_cold.
     - HRR2 budgeted detuned, 40 dB at typical and 30 dB in every mismatch sample, with the LO amplifier in limiting.
     - hrr2 row at every corner and hrr2_mismatch with 20 samples
   * - R8
     - serious
     - Vce of the tripler and cascodes rises with vcc and Vbe, and is highest at 1.89 V and -20 C, a condition no locked corner runs.
     - Design target of 1.38 V at fast_hot, and the crossed corners run before the corners close.
     - vce_max row at every corner, and the channel bench at the crossings, 1.89 V and -20 C included
   * - R9
     - serious
     - Resistive DC feedback injected enough noise to raise the channel noise figure by up to 14 dB at 100 kHz.
     - Pseudo-resistors of at least 5 Gohm, and OTA input noise of at most 5 nV/rtHz at 1 MHz.
     - ifamp_noise bench (OTA input noise at 1 MHz from .noise) and the datasheet's channel noise estimate; the 5 nV/rtHz target and the 5 Gohm pseudo-resistance are not met and stand on the pending list
   * - R10
     - minor
     - The detector output could reach 1.27 V, above vdd_if, and forward bias the test switch's PMOS well.
     - A level shift in the detector keeps det between 0.5 and 0.9 V.
     - detector bench prints det at both amplitudes at every corner
   * - R11
     - minor
     - Asserting tone_en steps the tone node and can hold an IF output near a rail for tens of microseconds.
     - The tester waits 0.1 ms after tone_en, and the tone switch grounds its output while off (case 3 below).
     - ifamp_tone and testmode benches (tone read 0.1 ms after tone_en on the whole channel), and the logic bench, whose tester waits 0.1 ms after tone_en

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - During precharge the OTA is open loop, so an input offset of a few millivolts drives the output to a rail and charges Cf, which the pseudo-resistors then discharge over milliseconds.
     - The first-stage outputs and if_p to if_n are shorted during precharge, and these shorts open after the input switches.
     - ifamp_startup under 10 fixed-seed mismatch samples (project row ifamp_startup_mismatch)
   * - 2
     - serious
     - The precharge hold had no defined start, so a slow vcc ramp ended it early and left the OTA inputs displaced for milliseconds.
     - vcc_ok is a pin of the channel, raised by the controller once both supplies are within 5%, and the hold is timed from it.
     - ifamp_vccramp bench with vcc ramped over 1 ms (project row ifamp_vccramp)
   * - 3
     - serious
     - The node between the tone switch and the injection capacitor floated while tone_en was low, so enabling the tone stepped the IF output by a large fraction of its range.
     - The test switch grounds its output through an NMOS while it is off, and the tester tone is specified at 0 V DC.
     - ifamp_tone bench, which closes the transistor switch on the grounded node
   * - 4
     - serious
     - No transistor bench closed either test switch, so swapped gate connections would pass every row.
     - The detector row is read at atest through the transistor switch with the meter load, and a transistor run with tone_en high checks the tone gain.
     - detector bench (detector row read at atest) and ifamp_tone bench (project row tone_gain)

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - The leaf schematics were written by a script from device tables, every device on a grid and every pin joined by a net label, so no pair, tail or tank could be read.
     - Every leaf is drawn in xschem as the source, with wires, mirrored pairs and the reason for each size beside its device. The script, the tables and their rebuilt checks are gone. The IF amplifier is drawn as three cells (ota, ifamp_fb and the power-on timer in ifamp).
     - one netgen comparison of each redrawn cell with the netlist that its table produced, recorded in the design failures (Schematics); every row at every corner
   * - V2
     - serious
     - The mixer quad's forward Vbc reached 0.41 V at tt and 0.43 V at fast_hot, because its bases sat on the LO port at vcc and the LO peaks rose 0.25 V above it.
     - The quad's bases are coupled to the LO port through 0.6 pF a side and biased a constant-gm drop (about 65 mV at 27 C) below vcc, which tracks the load drop over temperature. Four attempts are recorded in the design failures.
     - vbc_max row at every corner, and the channel bench at the crossings (``make crossed``)
   * - V3
     - serious
     - The IF amplifier's gate servo and the shunt regulators of the tripler's pair bias and the LO amplifier's base bias had no stability run.
     - Step runs of each loop.
     - bias_loops bench (rows trip_regulator and loamp_regulator, a 20 uA load step on each regulated node), ifamp_servo bench (rows ifamp_servo_overshoot and ifamp_servo_settle, a 100 pA leakage step out of each gate), bias_startup bench (ringing rows of the bias core), each at every corner and at the crossings
   * - V4
     - moderate
     - ifamp_loop and the noise run rebuilt the IF amplifier's feedback network by hand, so an edit of the amplifier left them on the old circuit.
     - The feedback network is its own cell (ifamp_fb) with the OTA-output side as ports, and both benches instantiate ota and ifamp_fb. The noise run is a bench of its own (ifamp_noise).
     - ifamp_loop and ifamp_noise benches
   * - V5
     - moderate
     - Nothing showed that the IF amplifier comes back from an overload during operation, while the DC solution also admits an all-off state.
     - A recovery run: the largest step that the mixer can give (0.15 V a side for 10 us) and a 5% vcc step, with a 2 MHz pilot whose gain is read before and 50 us after each event. The amplifier comes back in every run. The differential output left by the echo decays with the input high-pass time constant, as it must in a capacitively coupled amplifier.
     - ifamp_recovery bench (rows ifamp_recovery_gain and ifamp_recovery_cm) at every corner and at the crossings
   * - V6
     - serious
     - The RF bias followed supply, temperature and the resistor corner, so at slow process, 1.71 V and 85 C the mixer-output gain was 4.8 dB against its 8 dB row, and cold at high supply the quad's Vbc reached 0.54 to 0.61 V.
     - A Delta-Vbe over R bias block with a start-up circuit: constant-gm currents for the LNA, mixer, detector and IF amplifier, flat currents for the tripler and LO amplifier, cascoded outputs independent of vcc.
     - bias_startup bench (start-up rows after a 1 ns step and 1 us and 1 ms vcc ramps) at every corner, and the channel and block benches at the crossings (``make crossed``, results in the corner runs)

Review of the revised bias
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - With constant-gm currents everywhere the LO amplitude rises 18% at 85 C (31% with bcs resistors), and the quad's Vbc reaches 0.51 V.
     - The LO chain takes flat currents. The quad's bases sit a constant-gm drop below vcc behind their coupling capacitors, so the LO peak no longer adds to the load drop at the quad's base.
     - vbc_max at every corner, and the channel bench at slow_bcs_hot (slow transistors, bcs passives, 85 C) in the crossed runs
   * - B2
     - minor
     - At slow process, -20 C, 1.71 V and bcs resistors the LO amplifier's input devices reached a forward Vbc of 0.42 V.
     - The LO amplifier's base shift is cut from 0.12 to about 0.08 V, with its tail resistor lowered to keep the current.
     - the HBT extremes of the lochain bench at slow_bcs_cold in the crossed runs
   * - B3
     - minor
     - A PTAT tail drop under the tripler pair left the pair bias without headroom at slow process, 85 C and 1.71 V, and the pair's Vce reached 1.51 V at 1.89 V and -20 C.
     - The pair bias is one Vbe plus the flat current times a resistor, not a bias flat over temperature, because the tripler's bias pin carries a flat current and a part cancelling the Vbe slope would need a constant-gm one. The tail drop stays between 0.57 and 0.63 V, and the pair's Vce is sized at 1.89 V and -20 C.
     - vce_max at every corner, and the lochain and channel benches at typical_cold_high and slow_cold_high in the crossed runs
   * - B4
     - minor
     - The OTA's gm falls with temperature, so at slow process, 1.14 V and 85 C the loop crossover fell below 60 MHz.
     - The OTA's stage 1 loads and stage 2 were widened for headroom at 1.14 V and 85 C, and the nulling resistor and stage 1 common-mode capacitors retuned. The crossover there is 60.5 MHz.
     - ifamp_loop and ifamp benches at slow_hot_low in the crossed runs

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - fatal
     - The input pair's gate leakage (22 pA at tt, 170 pA at fast_hot) cannot pass through diode-connected pseudo-resistors of at least 5 Gohm at a small drop. After 20 ms idle the gates sat at 0.26 V and the output collapsed at tt.
     - Pseudo-resistor gates driven from source followers, with a slow proportional common-mode servo whose tap sits 41 mV below the reference, so that the gates settle 21 to 43 mV above the tap. The pseudo-resistance falls to 0.13 to 1.25 Gohm, below the planned 5 Gohm, which stays open in the design failures.
     - ifamp_settle bench (project row ifamp_settle, 20 ms idle at every corner)
   * - D2
     - serious
     - The test switch with 2 and 4 um pass devices had about 13 kohm at slow_cold with det near mid-rail, so the 20 pF meter at atest read 40% short.
     - Pass devices 20 and 40 um wide.
     - detector bench, read at atest
   * - D3
     - serious
     - On the extracted cells the LO amplifier's output common mode resonated with the tank coils near 98 GHz, where the cascodes' output conductance is negative, and it oscillated at fast_hot and -20 C.
     - The tank is tuned by one capacitor a side to gnd in place of one across it, which moves the common-mode resonance to 69 to 78 GHz with a positive net conductance.
     - lochain bench (project row lo_spur, the rest at lo_p off the 20 GHz harmonics) at every corner and at the crossings
   * - D4
     - serious
     - At slow transistors, bcs passives and -20 C the OTA's stage 1 tail falls into triode at the lowest supply, stage 1 gains a common-mode path, and the CMFB phase margin was 34.7 degrees.
     - Feedforward capacitors from the stage 1 outputs to the load gates, 0.5 pF a side after the OTA's resize.
     - ifamp_loop at slow_bcs_cold in the crossed runs (cmfb_pm row)
   * - D5
     - serious
     - At 1.14 V and 85 C the OTA's stage 1 loads and stage 2 ran at a Vdsat near 0.34 V, which pushed the cascodes and the input pair into triode, and HD3 was -51.9 dBc at fast_hot_low against -60 dBc.
     - Stage 1 loads 400 um and stage 2 200 um wide at the same currents.
     - ifamp bench at the crossings (ifamp_hd3 row)
   * - D6
     - minor
     - At slow_bcs_cold the gate servo sat near its ceiling, and a 100 pA leakage step pulled the gates down by 0.7 V.
     - Servo gain resistor 1 Mohm in place of 500 kohm.
     - ifamp_servo at slow_bcs_cold in the crossed runs
   * - D7
     - serious
     - With the LO port stand-in of the detector bench tuned to gnd on each side as the LO amplifier now is, the detector step read at atest fell to 38 mV at slow_cold against 40 mV, because the followers' common-mode current at twice the LO frequency lowers the peaks they hold.
     - The detector's divider takes 0.66 of the hold node in place of 0.59, which the det window (0.5 to 0.9 V) now allows.
     - detector bench at every corner and at the crossings
   * - D8
     - serious
     - The LNA's stage currents followed the HBT corner and temperature through the Vbe difference between its replica and its stages, so the mixer-output gain fell to 8.24 dB at slow transistors, bcs passives and 85 C, 0.24 dB from its row.
     - A replica at the stages' current density feeds the stage bases through a PMOS mirror, and the base-current drops of both stages are equal.
     - channel and lna benches at the crossings (cg_mixer row)
   * - D9
     - serious
     - At fast transistors, wcs passives, 1.89 V and -20 C the LNA's gain to rfm is 19.6 dB and the mixer's constant-gm current is 84% of typical, so the mixer's input compressed first and the model's ip1db was -27.68 dBm against -27 dBm, while every locked corner passed.
     - The mixer's RF pair takes a current flat over temperature, made like the tripler's (2.5 core units and 7 units of Vbe over R), and the bias core's gate capacitor grows to 36 um a side to keep its start-up damped.
     - model bench at the crossings (ip1db row), channel bench at the crossings (cg_mixer row, lowest at slow_bcs_hot), bias_startup at the crossings (ringing rows)
   * - D10
     - serious
     - At the 0.17 V nominal LO the detector step was 38.5 mV at slow process, 85 C and 1.89 V.
     - det is taken at 0.76 of the hold node, and the loop reads a separate 0.66 tap.
     - detector bench

Review of the corners, the drawn LO core, the model and the test port
---------------------------------------------------------------------

The landings that closed the corners, drew the LO core and brought the model, the test port and the datasheet were reviewed as a design, with whole-channel runs at crossings, band edges and drive levels that the project did not run then. The plan for gain over the range was reviewed by hand calculation before any of it was built (G1, G3 and G5 below). The figures in the last column come from the runs named there, on the design of this document.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - The mixer-output gain spread from 6.6 to 19.5 dB over crossings of the kit's independent corners and the band edges, because the LO at the mixer moved from 0.073 to 0.30 V peak and the LNA's gain from 10.8 to 20.1 dB. At 64 GHz with fast HBTs, wcs passives, 1.89 V and -20 C the quad's forward Vbc reached 0.41 V.
     - A level loop from the detector to the LO amplifier's bias (lo_loop), with the LO chain's coils moved to 60 and 62 pH. The LNA's stages take a current that rises with temperature, and the mixer's degeneration is rhigh, whose fall with temperature and low resistance corner offsets the pair's re. Band-edge rows and a crossed set of sixteen crossings. The loop holds the LO at 57.25, 60.25 and 64 GHz at tt and slow_cold and at 57.25 and 60.25 GHz at fast_hot. At 64 GHz its range falls short at fast_hot (0.255 V with the control at zero) and at slow_cold with the 20 GHz at -3 dBm (0.137 V), because it moves only the LO amplifier's base bias. These rows and the gain window over the crossings are open on the pending list.
     - lochain, lochain_low, lochain_high and lochain_high_weak (rows lo_level, lo_level_low, lo_level_high, lo_level_high_weak, lo_loop_range_low, lo_loop_range_high), channel_57 and channel_64 (rows cg_mixer_57, cg_mixer_64) at every corner, the crossed set in the crossed corners document
   * - W2
     - serious
     - The ip1db row rested on tanh fits through one large-drive point, and no row compared the model's compression with the transistors. The LNA's input resistance was set, not fitted.
     - The LNA's and the mixer's compression are fitted by least squares over drives of -30 to -21 dBm, the IF amplifier's over three drives, and the LNA's input resistance is fitted from its block run. The LNA model carries an output tank (60.25 GHz, Q = 3, fixed values) so that its own harmonics do not reach the mixer's compression. A compression agreement row compares the fall of the mixer-output gain from -40 dBm at -27 and -23 dBm, model against the transistor channel.
     - agreement bench (row compression_agreement) at every corner; model bench (ip1db) at the crossings
   * - W3
     - serious
     - The production test did not screen the LO chain's strength, because the detector's absolute reading spans more over the corners than a 6 dB weaker LO moves it, and with the level loop in, det shows the loop's reference.
     - The screen reads the fall of the vcc current when the 20 GHz is applied: without it the loop drives its control to the top, and a good chain needs little of it. A planted fault draws the LO amplifier's tail resistor at half its width inside the drawn cell. The limit of -0.4 mA separates a good chain from the fault at the three corners, but at x01 a good chain reads -0.90 mA, so no single limit holds over the crossed set (open). The screen of the RF path follows the quadrature channel.
     - lo_screen bench (row lo_screen) at every corner and the fault tests/faults/loamp_tail_half.patch
   * - W4
     - moderate
     - The IF amplifier's gate servo had a loop gain near 0.5 to 1.3, ifamp_loop held the gates at the servo's target through chokes, and HD3 was read before the servo acted. The input pair's tail sink was not checked for headroom, and at slow_cold and at slow MOS, 1.14 V and 85 C it sat in triode.
     - The servo is described as proportional, with its loop gain, and the loop, HD3 and noise benches find the gate level where the part settles and run there. The OTA's tail is four times wider, its loads and second stage 1.5 times, its input pair 200/0.45 um, and the cascode bias higher, so the tail stays above its saturation voltage at every crossing.
     - ifamp_loop (rows ifamp_pm, cmfb_pm, ifamp_tail_margin) at every corner and over the sixteen crossings, ifamp (ifamp_hd3), ifamp_servo
   * - W5
     - minor
     - signoff's table said "met on the schematic" for rows whose benches simulate the extracted tripler and LO amplifier.
     - No key changes the label: the tool marks a row schematic when any cell its bench simulates is a schematic. A run folder's cells.spice holds the extracted cells. Kept as a 'tool:' row on the pending list.
     - the tool row on the pending list
   * - W6
     - minor
     - The channel bench wrote every node, 180 MB a run.
     - The channel decks save only the nodes that the measurement reads, which it lists from a run folder (`scripts/measure.py saves`); 11 MB a run at tt with the same figures.
     - channel benches
   * - W7
     - minor
     - A clean-clone CI run took far longer than the README said. The detector bench spent most of its time on the meter's settling at 60 GHz steps, and the model and agreement benches repeated their block runs.
     - The detector bench runs each LO level for 6 ns with the meter started at its settled level (318 to 77 CPU-s at tt, the step 1.0 mV higher). The model and agreement benches cannot be merged, because a command bench's figures carry its own name and the locked rows name both, so the model's sweep is shortened instead. The README's times name the run that made them. A clean-clone .ci/run of 2026-12-22 on an otherwise idle 8-core machine took 27 min 13 s, within the 30-minute aim.
     - README, Verification
   * - G1
     - serious
     - De-Q'ing the LO tanks for the band would need 2.7 times their current, which breaks the power row in a quadrature channel.
     - The tanks keep Q = 12 and the level loop raises the LO amplifier's current only where the tank falls short. The LO chain draws 6.76 mA at tt at 60 GHz against 7.21 mA before.
     - lochain bench (chain current), channel bench (power row)
   * - G3
     - serious
     - At slow MOS, slow HBTs, low-resistance passives, 1.71 V and 85 C the mixer-output gain was 2.9 dB short of 10 dB at the band edges.
     - The LNA's stage current rises with temperature and its tanks are retuned (gain to rfm 11.5 to 19.2 dB over the crossings and the band, 7.7 dB of spread against 9.3), and the mixer's own spread is 1.6 dB in place of 2.7. Estimated from the lna and mixer benches, the mixer-output gain spans about 10.2 to 18.3 dB with a held LO; the crossed channel runs that would confirm it are on the pending list.
     - lna bench (gain at 57.25, 60.25 and 64 GHz, lna_s11) over the crossings; channel_57 and channel_64 at every corner
   * - G5
     - serious
     - Above about 18.5 dB of mixer-output gain the RF path's own compression takes ip1db under -27 dBm.
     - The gain window's ceiling is 18.5 dB, and ip1db from the model must be at least -26 dBm at every crossing.
     - model bench at the crossings
