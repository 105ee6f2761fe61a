Design failures
===============

Each failure met while the channel was designed, with its cause and its fix. A failure's figures come from the bench of its block (lna, mixer, lochain, detector, ifamp and its start-up benches, channel), run through `signoff sim` at the corner named, on the design as it stood then. The current figures are in the README. Open failures stay open here, and those that a row or a plan target holds are on the pending list.

Bias
----

Reference current far off
   The hv PMOS reference at W/L = 8/2 um gave 37 uA in place of 100 uA, with a Vsg near 1.46 V. The thick-oxide device needs a much larger W/L. Fixed with W/L = 60/0.6 um, which holds 100 uA within 2% down to 0.41 V across an output device.

Output spread too wide with an rppd reference
   An rppd reference gave 68, 89 and 116 uA at slow_cold, tt and fast_hot, which put the mixer's load drop at 0.18 V at fast_hot. Fixed with an rsil reference resistor, whose rising temperature coefficient offsets the supply and Vsg. The outputs now sit near 86, 102 and 120 uA.

RF bias following supply, temperature and resistor
   The hv PMOS over rsil reference moved every RF current with vcc, temperature and the resistor corner, and at crossings inside the specified ranges the channel's power spanned 23 to 66 mW and the mixer-output gain fell to 4.8 dB at slow process, 1.71 V and 85 C. The bias block is now a Delta-Vbe over R core (npn13G2 1x and 8x, 5.4 kohm of rppd) with cascoded hv PMOS outputs: constant-gm currents for the LNA, mixer, detector and IF amplifier, and a flat current (2.5 core units plus 7 units of Vbe over R) for the tripler and LO amplifier. At tt the constant-gm outputs are 84, 100 and 119.5 uA at -20, 27 and 85 C, the flat outputs move by under 1% over temperature, and every output moves by under 1% over 1.71 to 1.89 V (bias_startup bench). The same V6 crossing now gives 9.1 dB.

Cascode bias stack too tall
   The first cut put a PMOS, 20 kohm and a diode in series for the cascode gate, which left the output devices at a Vsd of 0.08 V, and the currents followed vcc by 20%. The diode alone under the 20 kohm resistor leaves about 0.2 V across each output device.

Zero-current state of the core
   Without a kick the core stayed at 1.4 nA after a vcc step. The start-up branch (a small copy of the core current, a weak pull-down and a device that drives the core's base line while the copy is low) leaves that state in under 0.5 us and draws under 0.8 uA once the core runs.

Overshoot after a 1 us ramp
   The cascode gate line's capacitance lags a 1 us vcc ramp, so the outputs overshoot by up to 9% as vcc reaches full and settle in about 0.3 us with no dip below the settled value. The start-up rows read the error 5 us after the ramp.

Channel
-------

Operating point at fast_hot
   The whole-channel operating point failed at fast_hot, and at tt it converged only through ngspice's transient fallback. The channel bench now runs with vntol = 10 uV and abstol = 10 pA, which are far below the signal levels it reads.

IF amplifier found all-off in the channel run
   The channel's operating point put the IF amplifier in its all-off state, with the gates near 0.17 V and both outputs near 0 V, which a plain DC solution allows because the precharge acts only at power-up. The mixer output figure was still right, but the IF amplifier was no working load. The bench now starts the gates and outputs where the precharge leaves them, and the channel_if_cm row holds the output common mode between 0.5 and 0.7 V during the run.

Channel read while the level loop pulled in
   With the level loop in, the channel bench's 10 ns run started the loop's integrator from a fixed state and read the mixer output while the LO was still moving (lo_p from 0.247 to 0.21 V peak between 2 and 10 ns at tt, the integrator still 0.09 V from its final level). The runs are now 22 ns long and read over the last 8 ns, where det moves by under 3 mV at tt and under 0.1 mV at slow_cold.

LNA
---

Undamped interstage tanks
   The first 100 pH tanks peaked near 85 GHz with up to 48 dB of gain, an oscillation risk. Fixed by retuning the coils and placing rppd damping across each tank.

Early compression
   The LNA compressed at 130 to 180 mV at rfm. Stage 2 had no degeneration, and a small output capacitor divided the signal against the mixer input, so the stage 2 collector swung 0.5 V. Fixed with an unbypassed emitter coil on stage 2, a 16 x 16 um output capacitor and four emitters at 3.7 mA.

Series step-up coil at the output
   A series coil between the LNA and the mixer raised the source impedance seen by the mixer's nonlinear input and made compression worse. It was removed.

Compression search without a crossing
   At fast_hot the drive sweep of the LNA bench never reached 1 dB of compression and printed a zero. The sweep now reaches 0.15 V, and the bench prints a plain line in place of a number when no crossing is found.

Stage currents not following the bias
   With the constant-gm bias in place, Q1's current over ib_lna still spanned 24 to 40 over the crossings against 32 at tt, and the LNA gain 11.0 to 19.8 dB, which left the channel's mixer-output gain at 8.24 dB at slow_bcs_hot. The replica QB ran at 0.1 mA in one emitter and Q1 at 1.07 mA an emitter, and between those densities the Vbe difference is 73 to 111 mV over the corners, against 52 to 73 mV for an ideal diode, which the 60 mV across the emitter resistors cannot hide. Zeroing the base-current feeds left the ratio at 24.9 to 40.6, and doubling or tripling every drop made it worse (34 to 63) and put Q1's Vbc at 0.4 V. An emitter-follower base-current helper on QB starved the bias block at 1.71 V. The bias is now a copy of the pin current at QB's density (QM) mirrored 4:23 by hv PMOS into QR, a one-third copy of Q1 at Q1's own density whose collector feeds the stage bases, with RB1 raised to 1x14 um so that both stages see the same base-current drop. Q1's ratio is now 32.1 to 34.1 and the LNA gain 12.1 to 19.6 dB (lna bench at the corners and crossings). The rest of the spread follows the transistors' speed at 60 GHz rather than their current, and the bias costs 1.3 mA more.

Gain spread over the crossings and the band (open)
   The LNA's gain to rfm (lna bench, .ac with the mixer as load) spanned 10.5 dB at 64 GHz with slow MOS, slow HBTs, bcs passives, 1.71 V and 85 C (x01) to 19.8 dB at 64 GHz with fast MOS, fast HBTs, wcs passives, 1.89 V and -20 C (x16). The mixer's own gain from rfm to ifm with 0.15 to 0.19 V of LO a side (a copy of the mixer bench driven at a set LO level) is -3.5 to -3.1 dB at x01 and -0.9 to -0.6 dB at x16, against -1.9 to -1.7 dB at tt, so the mixer-output gain would span about 7.6 to 19.4 dB with the LO held, against the window of 10 to 18.5 dB. At slow HBTs and 85 C the first stage runs near its peak fT at a Vce of 0.76 V, so its gain there follows its loads and hardly its current, while at fast HBTs and -20 C it follows its current.
   Attempts, each over all corners and crossings with the same .ac: raising RD1, RD2 or shortening LE2 moved both ends alike (spread 9.2 to 9.6 dB); a larger first stage (four emitters) or stage 2 (six) raised both ends; removing either cascode lowered x01; a larger replica base feed (RBR) that lets slow HBTs draw more current changed nothing, because x01 does not follow its current; tuning the tanks 8% higher lost about 1 dB everywhere to the coils' own loss. A resistor from the bias pin to ground that sinks 65% of the pin current (a Vbe over 12 kohm, so the stages run at 0.43 of typical at -20 C and 1.7 times at 85 C), with 30% less current, loads about 50% larger and the match and tanks retuned, brought the estimate to 9.7 to 18.8 dB, but the LNA's output 1 dB point fell to 0.13 V at x16 and 0.09 V at slow_cold, and the RF path at -27 dBm compressed 1.06 dB at x16 against 0.85 dB before, which would take ip1db under its row.
   The LNA now keeps its typical currents and has RS sink 55% of the pin current at 27 C (a Vbe over 14 kohm), so the stages run at about half their typical current at -20 C and 1.6 times at 85 C, with the tanks tuned 5% higher (LT1 138 pH, LT2 143 pH) and RD1 and RD2 lengthened to 0.77 and 1.1 um to hold the gain (RD1 later 0.82 um, below). The RF path's compression at -27 dBm at x16 stays at 0.83 dB at 60.25 GHz and 0.96 dB at 64 GHz (0.85 and 0.95 dB before), measured before the bypass change. With the emitter bypass below, the LNA's gain spans 11.5 to 19.2 dB (spread 7.7 dB) and the estimated mixer-output gain about 8.6 to 18.9 dB, so the floor at x01 and the ceiling at x16 are still missed. The channel benches with today's LO, which is not yet held by a level loop, give 8.0 to 9.0 dB at x01 over the band, and 18.2 to 19.2 dB at x16 before the bypass change (runs of 2026-12-21). Most of what is left comes with the passive corner at slow HBTs and 85 C, where both the LNA and the mixer follow their rppd loads (about 1 dB each from bcs to wcs), and with the mixer's spread of 2.7 dB at a held LO.

Negative input resistance near 12 GHz
   With the stages at 1.6 times their typical current at 85 C, the input's reflection from 50 ohm rose to +0.015 dB near 12.6 GHz at ss MOS, fast HBTs, wcs passives and 85 C (x07, x08; .ac of the lna bench from 1 to 250 GHz), against -0.013 dB before. The 26 x 26 um emitter bypass left Q1's emitter capacitive there, and capacitive degeneration gives a negative input resistance. Fixed with a 40 x 40 um bypass, which brings the worst reflection to -0.08 dB, and RD1 lengthened to 0.82 um to restore the 0.3 dB of gain that it cost.

Mixer
-----

LO too weak in the mixer bench
   Driven through 200 ohm alone, the quad's input capacitance left 0.05 V at lo_p. A bare coil gave LO peaks of vcc + 0.29 V from the harmonics and a Vbc of 0.5 V. The bench now drives the port through a 70 pH tank with 50 fF to vcc.

Conversion gain
   The conversion gain from rfm to ifm was -1.9 dB at tt in the mixer bench against a plan value of -1 dB, since the load was held by its drop and the quad's Vbc, and less degeneration cost the input 1 dB point. With the rhigh degeneration and 62 ohm loads below it is -0.78 dB at tt, with a load drop of 0.151 V and 4.96 mA (mixer bench, run of 2026-12-21).

Quad Vbc at the LO peaks
   With its bases on the LO port at vcc, the quad reached a forward Vbc of 0.41 V at tt and 0.43 V at fast_hot in the channel bench, because the LO port swung from 1.597 to 2.053 V about a 1.80 V mean while ifm_p fell to 1.654 V. Four attempts were made on the channel bench. The new bias alone gave 0.401 V at tt and 0.426 V at 85 C with bcs resistors, the largest value falling in the first LO cycles, 13 mV above the steady state. About 780 ohm of rppd damping across the LO tank cut the LO spread to 0.098 to 0.171 V, because the LO amplifier runs near the edge of limiting, and it was dropped. The quad's bases were then coupled to the LO port through 0.6 pF a side and fed from quad_bias, a constant-gm drop of about 65 mV below vcc that tracks the load drop over temperature, which gave 0.300 V at tt. A diode (QD) above the copy transistor QQ brought QQ's Vce from 1.49 V to about 0.7 V. The channel now gives 0.27, 0.33 and 0.30 V at tt, slow_cold and fast_hot (channel runs on the extracted LO core), and at most 0.35 V at the crossings.

Mixer input compression at cold
   The model bench gave ip1db of -27.68 dBm at fast_wcs_cold, where the LNA's voltage gain to rfm is 9.58 and the mixer's fitted saturation voltage was 0.199 V against 0.237 V at tt. The RF pair's linear range is its current times its degeneration (about 16 ohm against an re of about 10 ohm), and its constant-gm current is 84% of typical at -20 C. ib_mix is now built like the tripler's output, 2.5 core units and 7 units of the Vbe current. In the mixer block run at fast_wcs_cold the saturation voltage went to 0.240 V and the mixer gain from -1.07 to -0.77 dB, and at slow_bcs_hot the gain went from -2.78 to -3.27 dB. ip1db is now -26.91 dBm at fast_wcs_cold and cg_mixer 8.61 dB at slow_bcs_hot. Taking 7.5 units of gate off the core's pg node left its start-up underdamped: bias_ringing_step reached 13.3% at typical_cold_high, 12.7% at slow_cold_high and 5.6% at fast_wcs_cold. A larger or smaller CZ did not help (11.7 to 14.2%). CG at 29, 36 and 45 um gave 2.43, 0.36 and 0.71% at fast_wcs_cold, and CG is now 36 um a side. The ringing does not fall steadily with CG, so the core's start-up margin is thin.

Gain spread over the crossings
   With its LO held at 0.15 to 0.19 V a side (a copy of the mixer bench with the LO port driven through 1 ohm and -40 dBm at 60.25 GHz, runs of 2026-12-21), the mixer's gain from rfm to ifm was -3.62 to -3.33 dB at x01, -1.98 to -1.81 dB at tt and -0.90 to -0.84 dB at x16. With the LNA's gain to rfm of 11.5 dB at x01 and 19.2 dB at x16 (64 GHz) the mixer-output gain would have spanned about 7.9 to 18.4 dB, against a window of 10 to 18.5 dB. The gain is about RL / (re + RD) less the quad's switching loss. The RF pair's current is flat over temperature, so re rises by about a fifth at 85 C, and the slow HBTs lose most in the quad when hot. The rppd corner cancels between RL and RD only in part, because 8.8 ohm of each 25 ohm RD is contact resistance that does not follow the sheet.
   Attempt 1: RD1 and RD2 in rhigh (34 by 0.5 um, 25 ohm at 27 C) in place of rppd. rhigh falls by 2300 ppm/K and its sheet moves by 25% at the corners, so the degeneration is about a third lower hot with bcs passives and a third higher cold with wcs passives. The gain was -2.38 to -2.10 dB at x01, -1.95 to -1.78 dB at tt, -2.21 to -2.14 dB at x16, -0.90 to -0.86 dB at x06 and -2.09 to -1.93 dB at x08. The spread from x01 to x16 was gone, but x01 still sat near 9.2 dB at 64 GHz.
   Attempt 2: the loads lengthened from 1.4 to 1.6 um (54 to 61 ohm). The gain was -1.40 to -1.12 dB at x01, -1.22 to -1.15 dB at x16 and +0.06 to +0.09 dB at 0.15 and 0.17 V at x06, which left x01 at about 10.0 dB at 64 GHz.
   Attempt 3, kept: the loads at 1.64 um (62 ohm). The mixer draws 4.9 mA at tt with a load drop of 0.149 V, and the quad's forward Vbc with 0.19 V of LO is at most 0.29 V (x06). With the LNA's gain at the band edges from the lna bench added to the mixer's own, the mixer-output gain runs from about 10.2 dB (x01, 64 GHz, 0.15 V of LO) to about 18.3 dB (x06 and x16, 64 GHz, 0.19 V), and about 15.8 dB at tt. x08 and x14 come to about 18.2 and 18.1 dB. At -27 dBm the mixer's own gain falls by 0.38 dB at x16 against 0.45 dB before, and the RF path's by 0.71 dB against 0.79 dB, because the degeneration is larger there. Where the degeneration is smallest (bcs passives, 85 C) the loss grows, to 0.43 dB at fast_hot against 0.34 dB, where the LNA's gain is lower. The channel benches, whose level loop has not yet settled in their 10 ns, give 10.9 and 10.4 dB at x01 (57.25 and 64 GHz, LO still rising from 0.09 to 0.12 V and 0.14 to 0.18 V a side), 18.0 and 19.3 dB at x16 (LO falling from 0.20 to 0.17 V and 0.41 to 0.33 V) and 16.7 dB at tt (runs of 2026-12-21). At x16 and 64 GHz the quad's forward Vbc reaches 0.52 V in that run, with the LO at twice its held level.

   .. list-table:: Mixer gain from rfm to ifm (dB) at 0.15, 0.17 and 0.19 V of LO a side, and its loss at -27 dBm with 0.17 V
      :header-rows: 1

      * - corner
        - before
        - attempt 1
        - attempt 3
        - loss at -27 dBm, before and attempt 3
      * - tt
        - -1.98, -1.90, -1.81
        - -1.95, -1.86, -1.78
        - -0.78, -0.70, -0.61
        - 0.28, 0.29
      * - slow_cold
        - -1.63, -1.51, -1.37
        -
        - -1.60, -1.47, -1.33
        - 0.16, 0.14
      * - fast_hot
        - -2.44, -2.36, -2.30
        -
        - +0.21, +0.30, +0.36
        - 0.34, 0.43
      * - x01
        - -3.62, -3.46, -3.33
        - -2.38, -2.22, -2.10
        - -1.22, -1.06, -0.93
        - 0.13, 0.15
      * - x02
        - -3.61, -3.46, -3.33
        -
        - -1.21, -1.05, -0.92
        - 0.14, 0.17
      * - x05
        -
        -
        - +0.23, +0.26, +0.28
        - not run, 0.35
      * - x06
        -
        - -0.90, -0.87, -0.86
        - +0.24, +0.27, +0.28
        - not run, 0.36
      * - x08
        -
        - -2.09, -2.01, -1.93
        - -0.90, -0.81, -0.74
        - not run, 0.51
      * - x11
        -
        -
        - -1.88, -1.70, -1.55
        -
      * - x13
        -
        -
        - +0.20, +0.29, +0.35
        - not run, 0.42
      * - x14
        -
        -
        - +0.21, +0.30, +0.36
        - not run, 0.43
      * - x15
        - -0.90, -0.87, -0.83
        -
        - -1.03, -0.99, -0.95
        - 0.44, 0.37
      * - x16
        - -0.90, -0.87, -0.84
        - -2.21, -2.18, -2.14
        - -1.03, -1.00, -0.96
        - 0.45, 0.38

LO chain
--------

LO port above its nominal level in the channel
   The lochain bench had no wire load on lo_p and lo_n, so the LO amplifier's tank was tuned above 60 GHz there and gave 0.21 V. The 10 fF wire loads of the channel moved it onto 60 GHz, and lo_p reached 0.27 V peak, which raised the mixer quad's forward Vbc to 0.48 V at fast_hot. The lochain bench now carries the same wire loads, and the tank capacitor was cut from 3.75 to 3.2 um a side, which gives 0.21, 0.18 and 0.17 V at tt, slow_cold and fast_hot.

Tanks mistuned
   lo3 first reached only 14 mV and lo_p 12 mV, because the differential tuning capacitors were sized as if each side saw them alone and the parasitics were underestimated. The tanks resonated at 45 and 53 GHz. Fixed with an AC sweep of the tank impedance in the bench, lo3 coils of 60 pH and tuning capacitors of 38 and 21 fF.

Mirror tail without headroom at slow_cold
   An npn mirror tail under the LO amplifier needs 3 Vbe plus the swing below vcc + 0.8 V, which asks for a Vbe of at most 0.8 V at -20 C. npn13G2 gives 0.87 V at 0.3 mA. The tail is now a resistor fed from a base bias one Vbe plus 0.12 V above ground, so the current follows a resistor ratio.

LO amplifier input Vbc at slow_cold
   The input pair reached a forward Vbc of 0.45 V at slow_cold. Fixed by cutting the base level shift from 0.22 V to 0.12 V and lowering the tail resistor to keep the current.

Tripler bias regulator Vce
   The shunt regulator of the pair bias saw 1.40 V from collector to emitter. A diode in its collector fixed the Vce and then put its Vbc at 0.39 V, so the diode has four emitters.

Tripler Vce after the bias change
   After the rsil reference raised the fast_hot currents, the tripler pair reached 1.387 V at fast_hot. Fixed with a pair bias one Vbe plus 0.62 V and a 170 ohm tail.

LO amplifier input Vbc with the flat bias
   With the flat LO-chain current the LO amplifier's input pair reached a forward Vbc of 0.397 V at slow_cold. The base shift XR6 went from 4.5 to 3.0 um (0.12 to about 0.08 V above one Vbe) and the tail resistor from 1.66 to 1.1 um to keep the current, which gives 0.353 V in the channel bench.

Tripler pair Vce at 1.89 V and -20 C
   The pair's Vce is highest at high supply and cold. With the flat current, XR6 went from 23.7 to 25 um (the pair bias 0.65 V above one Vbe) and the tail resistor from 2.46 to 2.6 um, which puts the pair at 1.364 V in the lochain bench and 1.376 V in the channel at that crossing, against the 1.38 V design target. The pair bias stays a Vbe plus the flat current times XR6 rather than a bias flat over temperature: with the tripler's bias pin carrying a flat current, a part cancelling the Vbe slope would need a constant-gm current that the pin does not carry, and the present scheme keeps the tail drop between 0.57 and 0.63 V and the pair bias between 1.41 and 1.51 V over the range.

Oscillation of the LO amplifier once extracted
   On the extracted cells the LO amplifier grew a 97 GHz line of 24 mV at lo_p at fast_hot, and at fast_hot and -20 C it oscillated at 98 GHz with 0.23 V peak. The cascodes' output has a negative common-mode conductance of about -1.5 mS near 100 GHz, and with the tuning capacitor across the tank the output common mode resonated with the coils near 98 GHz, where their loss is smaller than that. The schematic had been stable only through its estimated 10 fF wire loads to ground, and oscillated at 105 GHz without them. The tank is now tuned by one capacitor a side from each coil pin to gnd (XC3A, XC3B, 4.55 um), which puts the common-mode resonance at 69 to 78 GHz with a net conductance of at least +1.06 mS there. The lochain bench now prints what is left at lo_p after the 20 GHz harmonics are taken out (project row lo_spur, at most -30 dB). The old tuning gives +12.2 dB there at fast_hot and the present one -45.7 dB (lochain runs on the extracted cells).

Load tank detuned by the extracted wiring
   With the 5 um load capacitor XC4 on the extracted tripler, lo3 fell to 0.082 V and lo_p to 0.155 V at tt. XC4 is now 4.1 um, which brings lo_p back to 0.20 V.

Coupling asymmetry from a neighbouring capacitor
   The tripler's 36 um decoupling capacitor beside XC2 added about 1 fF on base_n. It was moved 6 um away, and the LO amplifier's decoupling capacitor likewise.

Split pair changed the LO level
   Splitting the pair devices into single-emitter instances for layout moved lo_p at tt from 0.205 to 0.208 V, and from 0.184 to 0.176 V at slow_cold, because the model's capacitances scale with the emitter count to a power below one (the substrate junction as (Nx/4)^0.8). The split is what is drawn, so it is kept.

LO level over the band and the corners
   With coils of 60 pH the tanks sat high in the band at typical capacitance, and with the bias fixed the LO at the mixer ran from 0.110 V at 57.25 GHz to 0.240 V at 64 GHz at tt (lochain bench at 19.08, 20 and 21.33 GHz). The capacitor corner moves both tanks by about 5%, and over the crossings the level spread from 0.054 V (fast MOS, slow HBTs, wcs passives, 1.71 V, 85 C, 64 GHz) to 0.436 V (slow MOS, fast HBTs, bcs passives, 1.89 V, -20 C, 64 GHz). The coils are now 60 pH for the tripler's loads and 62 pH for the LO amplifier's tank, which balances the weak band edge of the wcs and bcs corners, and the level loop sets the LO amplifier's bias.

Lower Q of the LO tanks
   A 600 ohm resistor across each 60 GHz tank lowered the weak points with the strong ones: 0.054 to 0.037 V at 64 GHz at the weakest crossing, 0.107 to 0.060 V at 57.25 GHz at the slow hot crossing with bcs passives, and 0.246 to 0.111 V at tt (open loop, coils of 62 and 64 pH). The weak points lack gain, not bandwidth, so no resistor was added.

Level loop's integrator without gain
   The first integrator, one lv NMOS pair on a resistor tail with a PMOS mirror, had a DC gain of about 25 with its output near 0.9 V, where the control stage needed it, so det sat 15 mV off its reference (about 30 mV of LO). A second stage (PMOS on a 70 kohm load) with the capacitor from its output to the first stage's output makes a Miller integrator with a gain of about 300. Its first PMOS was 40 um by 2 um, whose gate held the first stage's output to 8 mV/ns, and it is now 4 um by 0.5 um.

Level loop ringing
   With a 60 fF integrator capacitor and the control mirror 80 um wide, det overshot a 14 mV pull-in by about a quarter (lochain at tt, 19.08 GHz): the mirror's gate, the LO amplifier's base feed and the second stage put poles near 75, 130 and 160 MHz under a 40 MHz crossover. The mirror is now 40 um wide and a 40 kohm resistor in series with a 50 fF capacitor adds a zero, which settles the pull-in within about 12 ns.

LO level set point with temperature
   With a replica of two followers at the detector's own density, the closed loop held 0.164 V at slow_cold and 0.192 V at 85 C with slow transistors and bcs passives, against 0.175 V at tt (lochain at 20 GHz). The detector's followers conduct at the LO peaks, and what they lose there grows with temperature. The replica is now one follower for the detector's two, whose Vbe then sits Vt ln 2 above theirs and takes part of that slope, and the step current rose by a fifth to keep the level at tt (0.171 V).

Loop range at the band edges
   The loop moves the LO amplifier's base bias, whose tail current does not fall below what the lo3 peaks rectify into it, and whose input Vbc limits the top. At 64 GHz the LO stays at 0.256 V at fast_hot with no control current left, and reaches 0.151 V at slow_cold with 9% of the control's range to spare and a forward Vbc of 0.391 V (lochain_high, coils of 60 and 62 pH, control up to 330 uA). At the crossing with fast MOS, slow HBTs, wcs passives, 1.71 V and 85 C it reaches 0.103 V at 64 GHz with the control at its top, and at the slow hot crossing with bcs passives 0.129 V at 57.25 GHz. Three attempts: the coils (62 and 64 pH, then 60 and 62 pH) trade one band edge against the other; a lower Q (above) takes the weak points down too; a tripler tail of 2.2 um in place of 2.6 um, for more lo3, gave 0.116 V at 64 GHz at the weakest crossing with the control at its top and a forward Vbc of 0.381 V, and was not kept. Open: the range needs a control that also reaches the tripler's current (its pair bias then moves its Vce) or an LO amplifier tail that follows its pin current below the rectified level, both changes to the drawn cells.

LO chain screen with the level loop closed (open at the crossings)
   With the level loop in, det shows the loop's reference, so the detector step no longer screens the chain. The lo_screen bench reads the change of the vcc current when the 20 GHz is applied: without it the loop's control runs to the top of its range (1.15 V at the integrator), with it the loop holds back what a good chain does not need. A good chain reads a fall of 0.74, -0.13 and 0.95 mA at tt, slow_cold and fast_hot, and the planted fault (the LO amplifier's tail resistor at half its width) -0.62, -1.07 and -0.78 mA, so the row's limit of -0.4 mA separates them at the three corners. At x01 a good chain already needs most of the loop's range (integrator at 0.88 V against 0.72 V for the fault at tt) and reads -0.90 mA, so no single limit on this current, nor on the control voltage, holds over the crossed set. The current also carries the LO amplifier's own rise in current with the LO, which is why the good slow_cold part reads a rise. A screen that holds everywhere needs the chain's strength read against a reference that follows the corner, for example the loop's control at two LO levels.

Detector
--------

det above its window at fast_hot
   det reached 0.928 V at fast_hot, above the 0.9 V limit set for the 1.2 V test switch. The level-shift ratio was cut from 0.62 to 0.59.

Stale drive calibration
   The detector bench's drive, calibrated at tt, left the LO port at 0.075 and 0.19 V after the mixer changed. The bench now trims both drive levels at each corner with short runs before the main run.

Meter behind the test switch unsettled
   With pass devices of 2 and 4 um the test switch had 2 kohm at tt and about 13 kohm at slow_cold with det near mid-rail. Against the 20 pF meter the reading at atest was 40% short at slow_cold. The pass devices are now 20 and 40 um wide, and the detector bench runs 60 ns a phase.

Detector step with the LO port tuned to gnd
   Once the detector bench's stand-in for the LO port was tuned to gnd on each side, as the LO amplifier is since its oscillation was mended, the step read at atest fell to 38.3 mV at slow_cold against 40 mV (44.4 at tt). The followers draw their current at the LO peaks of both sides, a common-mode current at twice the LO frequency, and the common-mode impedance of the port, now capacitive there, lowers the peaks they hold: the hold node moved by 74 mV for the 100 mV step, against 99 mV with the tuning across the port. The divider now takes 0.66 of the hold node in place of 0.59, since the bias change left det at 0.53 to 0.74 V. The step is 46.8 mV at slow_cold and at least 45.6 mV at every crossing (detector bench).

Detector bench time spent on the meter
   The detector bench ran 60 ns a level so that the 20 pF meter could settle through the switch, 318 CPU-seconds at tt, and at that time det still carried a dip of 2.6 mV left by the meter charging from det's level without LO. Each level now runs 6 ns on its own with the meter started at its settled level (det from trim runs with the switch open, less the meter's current across det's output resistance and the switch's on-resistance from operating points), 77 CPU-seconds at tt. det itself still drifts by about 0.5 mV a level over 60 ns, so the step reads 51.4 mV at tt against 50.4 mV before and 52.5 mV after 60 ns with the meter settled.

Detector step at the nominal LO, slow transistors and 85 C
   Read at the 0.17 V peak a side that the level loop holds, against 0.085 V, at both ends of vcc and of temperature at each corner, the step at atest was 38.47 mV at slow_cold process, 85 C and 1.89 V, and 39.6 to 39.9 mV at tt at 85 C (detector bench, 40 mV needed). det was 0.66 of the hold node, and there the hold node moved by about 60 mV for the 85 mV step of LO, against about 73 mV for ideal exponential followers: the peak currents meet the followers' series resistance, most with slow HBTs and hot. In a scratch copy of the detector driven by ideal sources, raising the followers' collectors by 0.3 V changed nothing, and a third of the followers' current gained 3 to 4 mV. A divider of 0.75 in the detector and in the loop's replica gave 44.8 mV, but det and the reference rose to 0.96 V at fast_hot, where the loop's lv input pair on vdd_if has no headroom left: the LO at 60 GHz rose to 0.206 V at fast_hot with the loop 25 mV off its reference, lo_loop_overshoot rose to 17.3% at tt and lo_loop_range_low fell to 9.4% at fast_hot (lochain, lochain_low and lo_loop_step), so that attempt was left out. The divider now has a tap: det, for the test switch, is 0.76 of the hold node, and the loop reads a second output, sense, at 0.66 of it, with the same resistance and filter as det had, so its level, gain and reference are unchanged. The loop's replica is split the same way, so that the two ratios match at every resistor corner. A ripple capacitor of 0.1 pF on det raised lo_loop_overshoot from 9.7% to 11.4% at tt, so det has none. The step is now 44.76 mV at slow_cold, 85 C and 1.89 V and at least 46.15 mV at tt and 48.30 mV at fast_hot, det reaches 0.95 V at fast_hot with the loop locked, and atest follows det within 0.4 mV (detector, lochain and testmode benches through `signoff sim` at the three corners, 2026-12-21). Over the sixteen crossings of ``crossed/crossed.toml``, each at both ends of vcc and of temperature, the step is at least 44.22 mV, and the loop holds the LO at 60 GHz at 0.144 to 0.201 V against 0.143 to 0.201 V before (detector and lochain in `crossed/crossed.toml`).

IF amplifier
------------

Open-loop gain too low
   With an L = 0.5 um input pair and no cascode, the OTA reached only about 42 dB, which left 13.3 dB mid band and 12.9 dB at 20 MHz. Fixed with an NMOS cascode and 100 kohm stage 1 resistors.

CMFB loop could not be broken
   The common-mode loop was internal to the OTA, so the loop bench could not open it. cm_in and cm_out are now separate ports, joined in the IF amplifier.

CM phase margin of 9.5 degrees
   The stage 1 common-mode node was high impedance at high frequency and resonated. A 0.2 pF capacitor across each stage 1 CM resistor fixed it.

Output common mode low
   The output common mode sat 30 to 70 mV low with the CMFB saturated, because the fixed sink took too large a share. The fixed sink was cut to 0.22 mA, leaving about 0.5 mA to a short-L CMFB sink.

Start-up offset under mismatch
   With mismatch the start-up error reached 58 mV at tt and 187 mV at slow_cold, because the shorting gates at mid-rail were too weak to hold the OTA's offset off Cf during precharge. The output short is now 20 um and the stage 1 short 10 um wide, giving 24 mV in the worst sample.

HD3 margin at fast_hot
   HD3 was -60.1 dBc at fast_hot, set by the nonlinear gate capacitance of a single 12 um pseudo-resistor. Two 6 um devices in series give -63.9 dBc.

Precharge hold too short
   The hold lasted only 2.3 to 3.6 us. The ramp capacitor was raised from 5.4 to 9 pF.

Input drift through the pseudo-resistors
   In a 20 ms idle run the gate leakage of the input pair, 22 pA at tt and 170 pA at fast_hot, had to flow through diode-connected pseudo-resistors that need about 0.4 V to carry it at tt. The gates fell to 0.26 V, and at tt the output collapsed to 0.07 V by 19 ms, the all-off state. No bench ran that long, so no row showed it. The pseudo-resistor gates are now driven by source followers whose drop is set by a slow common-mode servo on the gates, so the path carries the leakage with tens of millivolts across it. The ifamp_settle bench holds the error after 20 ms idle to 50 mV.

Servo without range at slow_cold
   The first servo had a diode-loaded sense stage with a gain below 1, and at slow_cold the gates were still drifting at 0.50 V after 20 ms. A 500 kohm gain resistor fixed it.

Pseudo-resistors too low
   With 0.5/2 um follower sinks the servo balanced with only 7 to 10 mV across the pseudo-resistors, which left them at 60 to 360 Mohm. The sinks are now 0.15/6 um.

CMFB margin with a lower gate level
   A servo tap 58 mV below the reference cut the CMFB phase margin at slow_cold to 43.8 degrees. The tap is now 41 mV below the reference, which gives 52.3 degrees.

Pseudo-resistance below 5 Gohm (open)
   Any element that carries the gate leakage at a small drop has a small-signal resistance of at most that drop over the leakage. The settled pseudo-resistors are 0.44 Gohm at tt, 1.25 Gohm at slow_cold and 0.13 Gohm at fast_hot, against the planned 5 Gohm, and the lower IF corner is about 6 kHz at worst. Reaching 5 Gohm needs the leakage itself compensated or reduced (a smaller or thick-oxide input pair), which works against the noise target.

OTA input noise (open)
   The input noise at 1 MHz from the ifamp bench's .noise run is 5.5 nV/rtHz at tt and 7.3 at fast_hot, above the 5 nV/rtHz target. Flicker and thermal noise of the input pair and the PMOS loads dominate, and the servo's drive of the pseudo-resistors and the lower gate level add to it. No row holds it, and it stays listed here until the IF amplifier is reworked.

Drift bench time on a failing design
   On the first cut the ifamp_settle run at tt passed signoff's 30 minute limit, because the collapse to the all-off state drives ngspice to tiny steps. The bench finishes in seconds on a design that settles, and a run that times out fails its row.

CMFB margin at slow transistors, bcs passives and -20 C
   The crossed runs gave a CMFB phase margin of 34.7 degrees at slow_bcs_cold. At the lowest supply and cold the stage 1 tail sits in triode (Vds 0.10 V against a Vdsat of 0.18 V), so stage 1 has a common-mode gain, and the output common mode returns through Cf to the gates and through stage 1 as a positive loop with a gain near 0.8. Above about 0.6 MHz the load gates no longer follow the stage 1 common mode. An ideal tail gave 103 degrees and no feedforward capacitors -49 degrees, while a wider tail or a stronger CMFB mirror made it worse. The feedforward capacitors from the stage 1 outputs to the load gates were raised to 0.4 pF (0.5 pF after the resize below), which gives 54.6 degrees there (ifamp_loop, crossed corners).

HD3 at 1.14 V and 85 C
   HD3 was -51.9 dBc at fast_hot_low and -58.5 dBc at slow_hot_low against the -60 dBc row, while the locked corners passed. The stage 1 PMOS loads ran at a Vsg of 0.66 V, which left d1 near 0.48 V and pushed the cascodes (Vds 0.10 V against a Vdsat of 0.17 V) and the input pair into triode, and stage 2 had 0.36 V left at the high output peak, so the 2 MHz loop gain fell to 24.6 dB. The stage 1 loads were widened from 200 to 400 um and stage 2 from 100 to 200 um at the same currents. The doubled gate capacitance then cut the CMFB margin to 47.4 degrees at slow_bcs_cold, and the feedforward capacitors and the nulling resistor (350 to 470 ohm) were retuned in four steps to 0.5 pF. HD3 is now at most -65.0 dBc at every locked corner and crossing (ifamp bench).

Gate servo out of range at slow_bcs_cold
   The servo's control voltage sat at 0.40 V against its ceiling of 0.48 V (tail current times the 500 kohm gain resistor), and a 100 pA leakage step pulled the gates down by 704 mV. A 1 Mohm gain resistor gives 41.7 mV and 1.94 ms there. A doubled or tripled servo mirror widened the range but overshot by 29% and 52%, and was rejected.

Harmonic bench stopped at fast_hot_low
   Once the noise run instantiated the product's cells, its own bias cell stopped the harmonic transient with a step too small at fast_hot_low. The noise run is now a bench of its own (ifamp_noise).

Recovery judged by the wrong figure
   The first recovery bench drove 0.5 V a side into the mixer output, more than the mixer can give, and judged the differential output 50 us later. That output is the charge that the overload left on Cf, which relaxes with the input high-pass time constant (about 130 us at fast_hot and over 1 ms at tt), as in any capacitively coupled amplifier. The bench now applies the largest step that the mixer can give (0.15 V a side) and judges the working state by the gain of a 2 MHz pilot and the output common mode 50 us after each event. The amplifier never fell into its all-off state (lowest gate 0.54 V).

OTA input noise raised by the servo resistor (open)
   The noise bench holds the gates at the reference tap, where the balanced servo drives the pseudo-resistors in proportion to its gain resistor, so the 1 Mohm resistor raised the noise at 1 MHz from 5.6 to 6.3 nV/rtHz at tt and from 7.5 to 9.1 at fast_hot. It stays on the pending list as a plan target.

OTA input noise: pseudo-resistor bias and the OTA floor (open)
   At 1 MHz the pseudo-resistors give 13.5 of 39.9 nV²/Hz at tt and 45.8 of 82.2 at fast_hot, the input pair 15.9 and 22.0 (mostly flicker), and the PMOS loads 9.3 and 12.7 (ifamp_noise, contributions by device). The servo's own noise is under 0.01 nV²/Hz, and 100 pF on its control node changed nothing. The pseudo-resistors are noisy because the balanced servo, whose control voltage is the tail current times its gain resistor, sets their conductance where the bench holds the gates. Settled after 20 ms idle (a copy of the ifamp_settle deck) they are 0.19, 0.59 and 0.065 Gohm at tt, slow_cold and fast_hot, about twice the bench's values. Seven changes were tried. Weaker follower sinks (12 and 24 um long) with wider followers (4 and 16 um) lowered the figure to 5.57 and 5.18 nV/rtHz at tt. The 24 um sinks drove the servo to its ceiling with the gates 46 mV below the tap at slow_cold (ifamp_settle 46 mV), and the 12 um sinks gave 139% overshoot and 15 ms settling at slow_cold (ifamp_servo) and stopped the run at slow_bcs_cold. Even 9 um sinks or 3 um followers overshot by 83% and 179% at slow_bcs_cold. A fixed current out of the servo's control node gave 6.00 at tt for 0.2 uA and would take the balanced point below what slow_bcs_cold needs. A wider input pair (240 to 480 um) or a longer one (0.75 um) gave 6.20 to 6.95 at tt, because its gate capacitance cancels the lower flicker. Longer or narrower PMOS loads moved the output common mode and raised the figure to 6.9 and 7.0, and 10% more stage 1 current at the same total gave 6.21. None was kept. Without the pseudo-resistors the OTA alone is 5.0 nV/rtHz at tt and 5.9 at fast_hot, so the target needs a new front end and a servo with range to spare at slow_bcs_cold. More capacitance at the gates lowers this figure (0.4 pF a side gives 5.57 at tt) but raises the noise referred to the mixer output, and is no repair.

Loop and HD3 benches away from the settled gate level
   The ifamp_loop bench held the gates at the servo's tap through chokes, and the ifamp bench read HD3 15 to 20 us after power-up, before the servo acts, while the servo's loop gain of 0.5 to 1.3 lets the gates settle 21 to 43 mV above the tap (0.591, 0.552 and 0.630 V at tt, slow_cold and fast_hot, as after 20 ms idle). Both benches now search the choke level at which the chokes carry no current, which is the amplifier's own settled state, and run from there. The phase margins are 70.3, 70.7 and 70.9 degrees, the CMFB margins 82.2, 74.8 and 82.2 degrees and HD3 -73.1, -75.6 and -72.0 dBc. The noise bench searches the same level, and the OTA input noise at 1 MHz reads 5.85, 4.83 and 7.86 nV/rtHz against 6.3, 5.0 and 9.1 at the tap.

Input pair's tail sink in triode
   At the settled gate level the tail sink of the input pair had 16.9 mV above its saturation voltage at tt and 47.7 mV at fast_hot, but -29.4 mV at slow_cold and -98.1 and -65.8 mV at x01 and x07 (ifamp_loop). At x01 the stage 1 loads took 0.62 V of the 1.14 V supply against a saturation voltage of 0.25 V, and the cascode, the input pair and the tail, with saturation voltages of 0.16, 0.18 and 0.25 V, shared the 0.52 V left. Four sizings were tried first on netlist copies, every current from ibias kept: the reference diode and all its mirrors twice as wide gave -4.9 mV at slow_cold and -54.1 mV at x01; four times as wide 10.4 and -26.5 mV, with the CMFB margin at 57.6 degrees at x01; four times as wide with the input pair twice as wide 40.5, 16.5 and 40.6 mV at slow_cold, x01 and x07, but the 2 MHz loop gain at x01 fell from 29.6 to 23.2 dB, because the pair's gate capacitance lowers the feedback factor, and the wider pair raises the input noise; twice as wide with the pair twice as wide 24.8 and -10.7 mV. A tail at L = 0.5 um (300 and 400 um wide) carried 2.1 and 2.6 times its current with no lower saturation voltage. Stage 1 loads and stage 2 twice as wide at the same currents raised the stage 1 outputs by 86 mV at x01 but left 43.8 degrees of CMFB margin there, and one and a half times as wide gave 51 mV and 51.5 degrees.

   Three designs were then run on the benches. The mirrors four times as wide, the loads and stage 2 one and a half times as wide, the cascode bias raised from 0.65 to 0.73 of vdd_if and the reference with the servo tap raised from 0.50 to 0.53 of vdd_if gave at least 27.7 mV at every crossing, but the output common mode then sat 38 mV above vdd_if/2 at tt and 52 mV at fast_hot (ifamp_startup), against the 50 mV of that row. With the reference back at half the supply and the input pair at 224/0.35 um (the same gate area at twice the W/L) the tail had at least 26.3 mV everywhere and the noise fell to 5.10 nV/rtHz at tt, but the start-up error under mismatch reached 57.0 mV at slow_cold (sample 7, ifamp_startup), because the pair's offset grows as its length falls: the same sample gave 29.7, 37.4, 44.5 and 57.0 mV with the pair at 160/0.5, 200/0.45, 200/0.4 and 224/0.35 um, and 21.5 mV on the former design. The vcc ramp bench also stopped at slow_cold with a step too small in the bias cell's HBT, 3 us after vcc_ok, with every waveform smooth; with steps of at most 0.2 us in place of 1 us it runs.

   The design kept has the reference at half the supply, the reference diode and its mirrors four times as wide at the same ratios (the tail 800/1 um), the stage 1 loads and stage 2 at 600/1.5 and 300/0.5 um, the cascode bias at 0.73 of vdd_if and the input pair at 200/0.45 um. The power-on timer's ramp mirror was widened with the diode to keep its ratio. The tail has 104, 44.9 and 158 mV at tt, slow_cold and fast_hot and at least 23.1 mV over the sixteen crossings (x01), the phase margin is at least 64.0 degrees (x05), the CMFB margin at least 51.9 degrees (x06, 82.2 degrees at tt before) and the 2 MHz loop gain at least 30.0 dB (x07), 31.0 dB at x01 (ifamp_loop). HD3 is -74.4, -77.3 and -71.4 dBc at tt, slow_cold and fast_hot, and -74.1, -75.6 and -70.7 dBc at x01, x07 and x11 (ifamp). The input noise at 1 MHz is 5.43, 4.61 and 7.08 nV/rtHz (ifamp_noise), the start-up error under mismatch at most 37.4 mV and the vdd_if current 2.54 mA at tt against 2.76 mA before (ifamp_startup), because the wider diode's fingers match the mirrors' and the tail runs nearer its nominal 50 times ibias.

Layout
------

Port labels on subcell shapes
   Labels placed on shapes of the kit's npn cells were not seen by LVS. Each port label now sits on a patch of metal in the cell itself.

gnd via stack on the vcc route
   A via stack of gnd landed on the vcc route and shorted the two. The route was moved.

Notches in the top metals
   TM1.b where a narrower lead met a pad, and M2.b at the corners of the pair's crossing bridges. Both were mended in the script.

Loads of the lochain bench in the analog configuration
   Listing the mixer, detector and bias as cells without layout in the LO core's configuration failed the hrr2 row ("has no layout yet"). They are given there as plain subcircuits made from their schematics by `make netlists`.

Schematics
----------

Each leaf schematic was redrawn for a reader and compared with the netlist that its former device table produced, with the same kit setup that LVS uses (copies of both netlists with their `**.subckt` and `**.ends` lines uncommented):

.. code-block:: none

   netgen -batch lvs "new.spice CELL" "ref.spice CELL" \
     $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.out

lna, mixer, detector, test_switch and ota ended "Circuits match uniquely". netgen treats the kit's X-prefixed devices as black boxes and compares connections only, so the sorted device lines of each pair of netlists were also compared and are the same, sizes included. ifamp was redrawn as the OTA, the feedback network cell ifamp_fb and the power-on timer. Its hierarchy, flattened with `flatten class` on ota and ifamp_fb before `lvs`, matches the former ifamp flattened with its ota uniquely. tripler and lo_amp match uniquely with property errors only, because their pair devices are split into single-emitter instances and the kit's setup deletes Nx, and they match with no property error once Nx is written as m in both copies. Their estimated wire loads moved to lo_chain before layout. The comparison was run once, on the redrawn cells before any later change.

Model
-----

Module hierarchy in Verilog-A
   OpenVAF stops on a module instance inside a module ("expected discipline but found module"), so the channel model is a SPICE subcircuit, ``sustrio_model``, that joins one OSDI instance a block with the ports of sustrio.

IF amplifier block run held by two chokes
   The first IF amplifier run for the model held each gate through its own 1 GH choke, as the loop bench does, which forces the two gates equal at DC, so the output sat at the OTA's offset, about 0.67 V differential. The run now holds only the gates' common mode, with one choke and equal currents into both gates.

IF amplifier driven from ideal sources
   Driven by ideal sources at ifm, the loop ran away in the transient to -0.24 V differential with no drive at all. The run now drives ifm through the mixer's output resistance from the mixer block run (54 ohm a side at tt).

Second transient after a reset
   A second transient after ``reset`` in the IF amplifier run stopped at once on a NaN in the bias cell's HBT self-heating. The run is one transient whose drive steps up every 250 ns, five whole cycles a step.

Parameter named like a cell
   A deck parameter ``lo_amp`` was read as undefined, because the name is also a subcircuit. It is ``lo_level`` now.

Planted capacitor swap not simulated to a figure
   With the IF amplifier's input and feedback capacitors swapped, the model bench caught the fault at tt only. At slow_cold the lower corner (722 Hz) fell below the 1 kHz start of the block run's .ac sweep, so the fit stopped, and at fast_hot the run's transient stopped in its first femtoseconds with a step too small at the bias cell, after "The temperature limiting function received NaN" from an HBT's self-heating, which the clean run also printed. The sweep now starts at 1 Hz (the clean lower corner at slow_cold is 3.56 kHz, close to the old start) and the run sets gmin to 1e-15, which leaves the operating point unchanged to ten digits and also removes a start-up disturbance that had lowered the clean fast_hot ip1db by 0.155 dB. The faulted loop has 27.7 degrees of differential and 7.3 degrees of common-mode phase margin at fast_hot and does not oscillate. The fault now gives channel_cg of 0.42, -1.35 and 1.56 dB at tt, slow_cold and fast_hot.

IF amplifier transient stopped at three crossings
   At typical_cold_high, fast_wcs_cold and fast_wcs_hot the IF amplifier block run's transient stopped at its first step, after "The temperature limiting function received NaN", with a step too small at the bias cell's pg node. gmin from 1e-12 to 1e-16, trap, a smaller first step and tighter tolerances stopped the same way. The bias cell was not the cause: with its HBTs' self-heating off the run still stopped there. The cause is the 1 GH choke that holds the gates' common mode. At the first steps of some 10 fs its branch stands near 1e23 ohm in the matrix, far past double precision, and the Newton steps go wrong wherever the error lands. With the choke at 100 kH the run still stopped at two of the three crossings, at 10 kH and below it ran, and the drive figures agree to 1e-5 from 10 H to 10 kH. The choke now drops to 100 H for the transient only, after the operating point and the .ac runs, where it is a short or unchanged. The earlier stops of a second transient after a reset and of the faulted run at fast_hot fit the same cause. With the choke dropped, the default gmin gives the same figures at all eleven corners as gmin at 1e-15, so the start-up disturbance at fast_hot that 1e-15 had covered came from the choke too, and the run no longer sets gmin. A supply ramp from zero, as in the product's benches, was not used: the choke stays in the transient all the same, and with the precharge released the ramp would leave the gates' common mode to the pseudo-resistors for far longer than the run. The NaN message also comes from the first Newton steps of the operating point at every corner, which gmin stepping recovers.

Compression fitted through one drive
   The tanh of the LNA and of the mixer was fitted through one drive of 0.2 V at rfm, far past the 1 dB point, so the model's ip1db rested on the wave's shape there. Each tanh is now fitted by least squares over drives of -30, -27, -24 and -21 dBm in the mixer block run, and the IF amplifier's over its three drives.

Cascaded tanh compressing too little
   With the drives fitted, the model's mixer-output gain still fell only 0.30 and 0.88 dB at -27 and -23 dBm at tt against 0.41 and 1.05 dB on transistors, although the two fitted tanhs gave 0.41 and 1.01 dB when worked out for a sine. The LNA model's output carried the third harmonic of its own compression, and the mixer's tanh compresses such a flattened wave less than a sine. The transistor LNA's tank removes it. The LNA model now drives rfm through a tank of Q = 3 at 60.25 GHz, and the model falls 0.41 and 0.99 dB (model channel at tt).

Test switch leaking when off
   The first switch model turned on along a tanh about vdd_if/2, which left it about 1% on at en = 0, so the tone reached the IF output at -15 dB with tone_en low, where the transistor switch gives -71 dB or less. The model now turns on about the midpoint of the transistor switch's own turn-on and is exactly off at en = 0.

Test port and flow
------------------

Power grid on a small core
   The stock grid stopped with PDN-0185 on a 40 um core, because the platform's TopMetal1 straps need about 54 um. The block is 120 um square with an 80 um core.

sen timed where it is data
   OpenSTA carries the sen clock through the shift-enable multiplexers to the sclk flip-flops. With sen at the sclk period, its falling edge sat on a rising edge of sclk, which gave a false 0.06 ns hold check, and the clock tree builder made a tree to the multiplexer pins. sen is declared at twice the period with both edges on falling edges of sclk, as the tester drives it, which leaves about 45 to 50 ns both ways.

Hold on the test enables
   A 5 ns uncertainty on sen applied to the 0 ns output delay of det_en and tone_en gave -0.019 ns of hold slack at fast after the flow had added about 20 delay cells a side. The uncertainty now applies from sclk to sen only, and the enables carry a maximum delay only, since nothing samples them. The delay cells are gone.

Unknown check in the reset test
   In Icarus 13, ``$isunknown`` on a bit-select with an index expression reported known zeros as unknown. The reset test compares each bit with 0 and 1 explicitly.

Density of the block
   The kit's density rules failed over the block alone. The kit's fill script fills only inside an EdgeSeal frame, which a block does not have, so it added nothing at first. It finds its macros through the PDK variable, which must name ihp-sg13g2 for the run. In a temporary frame the fill left four findings (Activ 32.5%, Metal1 27.1%, Metal3 31.8%, Metal4 34.4%), because the core is 15% used and the margin's strips are narrower than the fill squares. A 60 um core left two findings, and smaller cores stopped the power grid. Decap cells in the rows left two (Metal3 31.8%, Metal4 34.4%), and OpenROAD's metal fill over the whole die closed them. Decap-only row fill stopped with DPL-0002 until fill_2 and fill_1 joined it. As a hook after the stock fill step, the die-wide metal fill had no effect because the step saves its result first, and as a hook before it the core was filled twice with overlapping shapes, which the platform's smaller DRC deck does not check. The stock step is off and the hook saves its own result, and the flow's DRC is the platform's full deck, fill rules included.

Logic bench
-----------

Every sclk edge clocked twice
   With the adc bridge's usual unknown band, each sclk edge reached the RTL as 0 to x and x to 1, two rising edges, so 0xA1 was loaded as 0x03. The bridges switch at one threshold, vdd_if/2, with no unknown band.

Outputs unknown after a reset held from time zero
   d_cosim sets the RTL's inputs to 0 before its processes wait on them, so a reset held low from time zero makes no falling edge and det_en and tone_en stayed unknown until the first edge of sen. The tester pulses rst_n after power-up, which is what the port's reset needs.

Read-back written to a file
   In the testmode deck's control block, the ``>`` of ``(sdo > vdd_if_v/2)`` was taken as an output redirection, so the first read-back came out as 97.8 and a file was written. The comparison uses ``gt``, and the read-back is 163 (1010_0011).
