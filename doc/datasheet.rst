Sustrio datasheet
=================

Sustrio is the receive channel of a 60 GHz contactless vital-sign radar for a bedside monitor, on IHP SG13G2. It converts a 60 GHz echo at a 50 ohm antenna port to a differential IF of 100 kHz to 20 MHz with at least 20 dB of conversion gain. Its LO is made on chip from an external 20 GHz synthesizer by a subharmonic frequency tripler and a 60 GHz LO amplifier. A serial test port selects a production test mode, in which the LO detector drives an analog test pin and a tester tone enters the IF amplifier, so that a part can be screened with a 20 GHz source and low-frequency instruments.

Block diagram
-------------

::

                  LNA                      mixer                      IF amplifier
 rf_in ─┤├─[CE cascode]─[CE cascode]─┤├─ rfm ─[RF pair + quad]─ ifm ─┤├─[Miller OTA, CMFB]── if_p / if_n
                                              │ lo_p / lo_n (DC at vcc)               ▲
 lo_in_p/n ─┤├─[tripler]─┤├─[LO amplifier]────┴──[detector]──[switch]── atest        │
  20 GHz       40 GHz tank   60 GHz tanks                          tone ─[switch]─────┘
 sclk sdi sen rst_n ──[test port]── det_en, tone_en; sdo                 ┤├ : MIM capacitor

The LNA is two cascode common-emitter stages on npn13G2. The tripler is an npn13G2 pair driven into limiting by the 20 GHz LO, with a 40 GHz tank at its common node that holds the even harmonics down and a 60 GHz band-pass load. The LO amplifier is a differential cascode with a second 60 GHz tank. A level loop compares a tap of the detector's output divider with a reference that follows the detector's own offset and sets the LO amplifier's bias, so that the LO at the mixer stays near 0.17 V peak a side over the band. The mixer is a double-balanced Gilbert cell with resistive loads, and the IF amplifier is a two-stage Miller OTA in sg13_lv MOS with capacitive feedback (closed-loop gain near 14 dB) and continuous-time common-mode feedback. Its inputs are biased through MOS pseudo-resistors whose gates follow a common-mode servo. The servo is proportional, with a loop gain of 0.5 to 1.3 (ifamp_servo bench), so it cuts the drift of the inputs under gate leakage and does not hold them at its tap: they settle at 0.591, 0.552 and 0.630 V at tt, slow_cold and fast_hot, 21 to 43 mV above the tap (ifamp_loop bench, schematic). The loop and HD3 rows are taken at that level. One Delta-Vbe over R bias block feeds every block. The tripler and the LO amplifier are drawn as a common-centroid core.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - pin
     - type
     - DC level
     - function
   * - rf_in
     - RF input
     - 0 V, DC blocked
     - antenna port, 50 ohm, 60 GHz
   * - lo_in_p, lo_in_n
     - RF input
     - 0 V, DC blocked
     - 20 GHz LO, 0 dBm a side from 50 ohm
   * - if_p, if_n
     - output
     - 0.6 V
     - differential IF, 100 kHz to 20 MHz, into 10 kohm differential and 2 pF a side
   * - atest
     - output
     - 0 V when off
     - detector output in test mode, for a meter of 1 Mohm and 20 pF
   * - tone
     - input
     - 0 V
     - tester tone in test mode, 1 MHz and 20 mV peak from 50 ohm
   * - vcc_ok
     - input
     - vdd_if level
     - raised by the controller once vcc and vdd_if are both within 5%, starts the IF amplifier's precharge hold
   * - sclk, sdi, sen, rst_n
     - logic input
     - vdd_if level
     - serial test port, see Test port
   * - sdo
     - logic output
     - vdd_if level
     - serial read-back
   * - vcc
     - supply
     - 1.8 V
     - LNA, tripler, LO amplifier, mixer, detector, bias
   * - vdd_if
     - supply
     - 1.2 V
     - IF amplifier, test switches, test port
   * - gnd
     - ground
     - 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
   * - vcc
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - vdd_if
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - RF input for the conversion gain figures
     -
     - -40 dBm at 60.25 GHz
     -
   * - LO input level
     - -3 dBm a side
     - 0 dBm a side
     -
   * - LO input frequency
     - 19 GHz
     - 20 GHz
     - 21.33 GHz
   * - RF input frequency
     - 57 GHz
     - 60.25 GHz
     - 64 GHz

Figures are given at three corners: tt (typical process, 1.8 V and 1.2 V, 27 C), slow_cold (slow process and passives, 1.71 V and 1.14 V, -20 C) and fast_hot (fast process and passives, 1.89 V and 1.26 V, 85 C). Gains are output voltage over the available source voltage (half the source EMF), except the tester tone's, untrimmed.

Power-up
--------

vcc and vdd_if may come up in either order. Once both are within 5% the controller raises vcc_ok. The IF amplifier then holds its inputs at its 0.6 V reference and shorts its outputs for about 5 us, after which the output common mode and offset are within 50 mV of their working values within 50 us. The test controls come out of reset low, which is the normal operating mode.

Characteristics
---------------

Each figure below comes from one run of the sign-off configuration at each corner. The column "from" says what was simulated: the Verilog-A model (its parameters taken from block runs at the same corner), the schematic with estimated wire loads, the extracted LO core with the other blocks as schematics, or the test port's RTL and routed layout. A row with mismatch samples gives its worst sample at tt, and a row run at both ends of vcc and of temperature its worst point at each corner.

.. include:: datasheet_figures.rst

The noise estimate is computed from .noise runs and is no simulation of the whole channel, because ngspice has no periodic noise analysis. It adds the LNA's noise figure from .noise at 60.25 GHz with the mixer as its load (lna bench), with the source's noise taken at the corner's temperature, not at 290 K, and the OTA's input noise at 1 MHz from .noise (ifamp_noise bench), referred to the mixer output through the capacitive feedback and to the antenna through the mixer-output gain of the channel run. The mixer's own noise is not included, so the estimate is low by that amount. Single-sideband figures are 3 dB above double-sideband ones.

Curves
------

.. figure:: conversion_gain.png

   Channel conversion gain from the model at 20 MHz IF, against IF frequency (left) and RF frequency (right). The IF response is the 20 MHz transient figure carried along the IF amplifier model's .ac response. The RF response takes the LNA's .ac response from its block run, with the LO chain and the mixer taken as flat over RF frequency.

.. figure:: compression.png

   Channel gain at 20 MHz against input power, from the model's drive sweep.

.. figure:: lo_harmonics.png

   Harmonics of the 20 GHz LO at lo_p, single-ended, from the lochain bench on the extracted LO core with the mixer and detector as its load.

.. figure:: ifamp_loop_gain.png

   Differential loop gain of the IF amplifier (ifamp_loop bench, schematic).

.. figure:: lo_core.png

   Layout of the LO core, tripler above and LO amplifier below.

Test port
---------

The test port is an 8-bit shift register clocked by the rising edge of sclk while sen is low, and a control register loaded on the rising edge of sen. rst_n clears both asynchronously. It runs from vdd_if.

.. list-table::
   :header-rows: 1

   * - bits
     - name
     - reset
     - function
   * - 7:4
     - key
     - 0000
     - 1010 enables bits 1:0
   * - 3:2
     - spare
     - 00
     - read back only
   * - 1
     - tone_en
     - 0
     - tester tone to the IF amplifier input
   * - 0
     - det_en
     - 0
     - detector to atest

A word is sent most significant bit first, with sclk at most 10 MHz. sen falls at least 50 ns before the first rising edge of sclk, sdi changes while sclk is low, and sen rises with sclk low at least 50 ns after the eighth rising edge. sdo shows bit 7 of the shift register, so the previous word comes out bit 7 first while the new one is shifted in, read just before each rising edge of sclk. A word without the key 1010 leaves both test controls low. ``doc/test_port.rst`` gives the port's timing, reset and flow.

A production test runs as follows. Each step has a limit that holds at the three corners of the sign-off run, read from the row named.

1. Power up and raise vcc_ok as in normal operation, then read the vcc current with no 20 GHz applied. The LO level loop then drives its control to the top of its range.
2. Apply the 20 GHz LO at 0 dBm a side and read the vcc current again. The current must not rise by more than 0.4 mA (lo_screen row: a good chain lets it fall, by 0.98, 0.24 and 1.21 mA at tt, slow_cold and fast_hot, and a chain with the LO amplifier's tail resistor at half its width makes it rise by 0.54 to 0.92 mA, in the signoff run of 2026-12-22). At the crossing of slow MOS, slow HBTs, low-resistance passives, 1.71 V and 85 C a good chain makes it rise by 0.74 mA (lo_screen at x01 of the crossed set, run of 2026-12-22), so this limit does not hold over the whole operating range and a tester must apply it at typical conditions.
3. Write 1010_0001 to route the detector to atest, and read atest with a meter of 1 Mohm and 20 pF. With the loop locked, det sits at 1.16 times the loop's reference, 0.84, 0.73 and 0.95 V at tt, slow_cold and fast_hot (lochain bench in the signoff run of 2026-12-22), so this step shows that the detector, the loop and the switch work, not the LO's strength.
4. Write 1010_0011 to add the tester tone, wait 0.1 ms, because the step on the tone node settles through the IF amplifier, and read the 1 MHz tone at if_p and if_n. Its gain from the tone pin, over the tone's EMF, which the high-impedance tone pin sees whole, must lie within -3 to 3 dB (testmode_tone_gain row, -0.1 dB at every corner).
5. Write 0000_0000 or pulse rst_n low to return to normal operation, and check that sdo returned the previous word.

Model
-----

The Verilog-A model (``model/*.va``, compiled by OpenVAF with ``make model``) is one module a block: the LNA (gain, tanh compression, input and output resistance), the LO chain (the 20, 40 and 60 GHz terms at each side as Chebyshev polynomials of the normalised LO input), the mixer (the RF input times a tanh switching function of the LO, with tanh compression and its output pole), the IF amplifier (input capacitance, gain, lower corner and two upper poles as RC sections, tanh output compression, tone input), the detector (offset and slope on the LO peak amplitude with its time constant) and the two test switches. ``model/sustrio_model.spice`` joins them with the ports of sustrio. Every parameter is fitted by ``scripts/model.py params`` from block runs of the product's cells at the same corner, inside the bench that uses it, except the LNA model's output tank, which is fixed at 60.25 GHz with Q = 3 so that the harmonics of its own compression do not reach the mixer model's. The LO chain's block run includes the level loop as the product has it. The LNA's input resistance is fitted from rf_in in its block run. Compression is fitted by least squares over drives of -30 to -21 dBm for the LNA and the mixer and over three drives for the IF amplifier, and the agreement bench compares the model's gain fall at -27 and -23 dBm with the transistor channel's. The model does not hold vcc_ok, and starts in the working state that the precharge sets up.
