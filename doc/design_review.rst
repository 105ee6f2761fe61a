Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan, and a second reading of the plan added four cases. Each finding is kept here with the run that covers it in this project. A run marked "not built yet" belongs to a part that does not exist yet, and its case stands on the pending list.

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
     - model bench (not built yet)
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
     - vce_max row at every corner; the crossed-corner run is not made yet
   * - R9
     - serious
     - Resistive DC feedback injected enough noise to raise the channel noise figure by up to 14 dB at 100 kHz.
     - Pseudo-resistors of at least 5 Gohm, and OTA input noise of at most 5 nV/rtHz at 1 MHz.
     - ifamp bench prints the input-referred noise at 1 MHz from its .noise run
   * - R10
     - minor
     - The detector output could reach 1.27 V, above vdd_if, and forward bias the test switch's PMOS well.
     - A level shift in the detector keeps det between 0.5 and 0.9 V.
     - detector bench prints det at both amplitudes at every corner
   * - R11
     - minor
     - Asserting tone_en steps the tone node and can hold an IF output near a rail for tens of microseconds.
     - The tester waits 0.1 ms after tone_en, and the tone switch grounds its output while off (case 3 below).
     - ifamp_tone bench; the logic bench is not built yet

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
     - Pseudo-resistor gates driven from source followers, with a slow common-mode servo that holds the gates 41 mV below the reference. The pseudo-resistance falls to 0.13 to 1.25 Gohm, below the planned 5 Gohm, which stays open in the design failures.
     - ifamp_settle bench (project row ifamp_settle, 20 ms idle at every corner)
   * - D2
     - serious
     - The test switch with 2 and 4 um pass devices had about 13 kohm at slow_cold with det near mid-rail, so the 20 pF meter at atest read 40% short.
     - Pass devices 20 and 40 um wide.
     - detector bench, read at atest
