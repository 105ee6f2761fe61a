Crossed corners
===============

The locked corners (tt, slow_cold and fast_hot) join slow MOS, slow HBTs and high-resistance passives with cold and low supply, and the fast ones with hot and high supply. The kit's MOS, HBT and passive corners are independent of each other and of both supplies and temperature, so every figure must also hold where these cross. ``crossed/crossed.toml`` includes the sign-off configuration and adds sixteen crossings, a two-level fraction over six factors in which every pair of factors meets in all four combinations: MOS (ss, ff), HBT (wcs, bcs), passives (res and cap together, bcs or wcs), vcc (1.71, 1.89 V), vdd_if (1.14, 1.26 V) and temperature (-20, 85 C). With each factor coded -1 or +1 in that order of levels, temperature is the negative product of the MOS, HBT and passive levels and vdd_if the product of the HBT, passive and vcc levels, which puts the weakest crossing (x01) and the strongest (x16) in the set.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - HBT
     - passives
     - vcc (V)
     - vdd_if (V)
     - temperature (C)
   * - x01
     - ss
     - wcs
     - bcs
     - 1.71
     - 1.14
     - 85
   * - x02
     - ss
     - wcs
     - bcs
     - 1.89
     - 1.26
     - 85
   * - x03
     - ss
     - wcs
     - wcs
     - 1.71
     - 1.26
     - -20
   * - x04
     - ss
     - wcs
     - wcs
     - 1.89
     - 1.14
     - -20
   * - x05
     - ss
     - bcs
     - bcs
     - 1.71
     - 1.26
     - -20
   * - x06
     - ss
     - bcs
     - bcs
     - 1.89
     - 1.14
     - -20
   * - x07
     - ss
     - bcs
     - wcs
     - 1.71
     - 1.14
     - 85
   * - x08
     - ss
     - bcs
     - wcs
     - 1.89
     - 1.26
     - 85
   * - x09
     - ff
     - wcs
     - bcs
     - 1.71
     - 1.14
     - -20
   * - x10
     - ff
     - wcs
     - bcs
     - 1.89
     - 1.26
     - -20
   * - x11
     - ff
     - wcs
     - wcs
     - 1.71
     - 1.26
     - 85
   * - x12
     - ff
     - wcs
     - wcs
     - 1.89
     - 1.14
     - 85
   * - x13
     - ff
     - bcs
     - bcs
     - 1.71
     - 1.26
     - 85
   * - x14
     - ff
     - bcs
     - bcs
     - 1.89
     - 1.14
     - 85
   * - x15
     - ff
     - bcs
     - wcs
     - 1.71
     - 1.14
     - -20
   * - x16
     - ff
     - bcs
     - wcs
     - 1.89
     - 1.26
     - -20

``make crossed JOBS=8`` runs the channel at 57.25, 60.25 and 64 GHz and with the 20 GHz at -3 dBm, the LO chain at 60 GHz and at both band edges, each block's shortest bench and the model at every crossing, with no mismatch samples. That is about 30 CPU-minutes a crossing, because the level loop needs 24 ns of LO chain and 22 ns of channel at 60 GHz steps to pull in. The whole command was not run for this document. The figures below come from the runs named in each section, all of 2026-12-21, made with ``signoff sim crossed/crossed.toml BENCH --corner ... --samples 0`` unless a section says otherwise.

LO chain at 60 GHz
------------------

The lochain bench at all sixteen crossings, on the design of this document (`signoff sim` of crossed/crossed.toml, 2026-12-21). LO is the 60 GHz line at the mixer's port, peak a side, with the level loop closed. Spare is the share of the loop's largest control current not in use.

.. list-table::
   :header-rows: 1

   * - crossing
     - LO (V)
     - lo3 (V)
     - hrr2 (dB)
     - hrr1 (dB)
     - Vbc max (V)
     - Vce max (V)
     - spare (%)
     - LO chain (mA)
   * - x01
     - 0.184
     - 0.114
     - 42.1
     - 40.4
     - 0.199
     - 1.158
     - 21
     - 7.72
   * - x02
     - 0.191
     - 0.120
     - 41.7
     - 40.6
     - 0.198
     - 1.313
     - 45
     - 8.20
   * - x03
     - 0.163
     - 0.129
     - 39.2
     - 44.3
     - 0.304
     - 1.183
     - 71
     - 6.00
   * - x04
     - 0.168
     - 0.136
     - 39.1
     - 44.5
     - 0.188
     - 1.337
     - 78
     - 6.38
   * - x05
     - 0.144
     - 0.122
     - 39.7
     - 42.7
     - 0.301
     - 1.218
     - 79
     - 7.01
   * - x06
     - 0.148
     - 0.125
     - 39.6
     - 42.5
     - 0.192
     - 1.376
     - 84
     - 7.46
   * - x07
     - 0.170
     - 0.147
     - 39.7
     - 46.4
     - 0.182
     - 1.159
     - 79
     - 6.21
   * - x08
     - 0.172
     - 0.152
     - 39.5
     - 46.5
     - 0.184
     - 1.321
     - 88
     - 6.55
   * - x09
     - 0.168
     - 0.125
     - 40.2
     - 44.1
     - 0.316
     - 1.187
     - 70
     - 7.05
   * - x10
     - 0.173
     - 0.130
     - 40.0
     - 44.0
     - 0.187
     - 1.343
     - 80
     - 7.51
   * - x11
     - 0.188
     - 0.106
     - 42.0
     - 39.7
     - 0.241
     - 1.156
     - 29
     - 6.84
   * - x12
     - 0.200
     - 0.113
     - 41.9
     - 40.3
     - 0.209
     - 1.311
     - 39
     - 7.27
   * - x13
     - 0.172
     - 0.122
     - 40.8
     - 41.2
     - 0.192
     - 1.187
     - 63
     - 7.65
   * - x14
     - 0.201
     - 0.127
     - 41.3
     - 41.0
     - 0.224
     - 1.346
     - 56
     - 8.48
   * - x15
     - 0.150
     - 0.159
     - 38.2
     - 48.0
     - 0.216
     - 1.180
     - 100
     - 5.87
   * - x16
     - 0.164
     - 0.164
     - 38.4
     - 47.9
     - 0.183
     - 1.339
     - 100
     - 6.34

hrr2 holds at least 38.2 dB, hrr1 its stretch 30 dB, and no HBT of the chain passes 0.32 V forward Vbc or 1.38 V Vce. The LO level misses its 0.15 to 0.19 V window at four crossings: 0.144 and 0.148 V at x05 and x06 (-20 C) and 0.200 and 0.201 V at x12 and x14 (85 C), because the loop's set point moves with temperature, and at x15 and x16 the control sits at zero, where the LO amplifier runs on what the lo3 peaks rectify. This stands on the pending list (plan:lo_level_crossings).

At 57.24 GHz (lochain_low in a run on the design before the detector's sense tap, stopped after five crossings) the LO is 0.129, 0.156, 0.157, 0.161 and 0.138 V at x01 to x05, with 1%, 2%, 46%, 55% and 31% of the control to spare: at x01, x02 and x05 the loop is at the top of its range. A scratch run of lochain_high at x11 gave 0.103 V at 63.99 GHz with the control at its top.

Detector
--------

The detector bench at all sixteen crossings, each at both ends of vcc and of temperature (64 points, the same run as the LO chain's above), gives a step of at least 44.22 mV at atest, at x02 and at x01 at 85 C and 1.89 V.

LNA
---

The lna bench at all sixteen crossings (the same run as the LO chain's above, with the mixer's RF input as the load before its degeneration became rhigh, which moves the LNA's gain by -0.12 dB at x01 and +0.05 dB at x16 at 60.25 GHz in the mixer bench's runs). Gain is to rfm, and S11 the worst over 57 to 64 GHz.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain at 57.25 GHz (dB)
     - gain at 60.25 GHz (dB)
     - gain at 64 GHz (dB)
     - S11 (dB)
     - NF (dB)
   * - x01
     - 12.7
     - 12.3
     - 11.5
     - -11.6
     - 5.95
   * - x02
     - 13.1
     - 12.8
     - 12.1
     - -12.5
     - 5.82
   * - x03
     - 14.3
     - 14.4
     - 13.9
     - -16.3
     - 5.35
   * - x04
     - 14.6
     - 14.7
     - 14.3
     - -15.7
     - 5.29
   * - x05
     - 17.0
     - 17.6
     - 17.9
     - -11.2
     - 3.68
   * - x06
     - 17.1
     - 17.7
     - 18.0
     - -10.9
     - 3.66
   * - x07
     - 18.4
     - 18.7
     - 18.6
     - -14.6
     - 3.75
   * - x08
     - 18.5
     - 18.8
     - 18.8
     - -14.6
     - 3.73
   * - x09
     - 13.6
     - 13.6
     - 13.1
     - -16.7
     - 5.38
   * - x10
     - 13.8
     - 13.9
     - 13.4
     - -15.9
     - 5.32
   * - x11
     - 13.9
     - 13.6
     - 12.8
     - -12.2
     - 5.69
   * - x12
     - 14.2
     - 14.0
     - 13.3
     - -12.8
     - 5.61
   * - x13
     - 17.4
     - 17.5
     - 17.4
     - -13.9
     - 3.87
   * - x14
     - 17.5
     - 17.7
     - 17.6
     - -14.0
     - 3.85
   * - x15
     - 17.9
     - 18.6
     - 19.1
     - -10.9
     - 3.65
   * - x16
     - 18.0
     - 18.8
     - 19.2
     - -10.6
     - 3.63

The gain to rfm spans 11.5 to 19.2 dB over the crossings and the band, against 10.5 to 19.8 dB before the LNA's stage current was made to rise with temperature. S11 stays at or below -10.6 dB (x16) and the noise figure at or below 5.95 dB (x01).

Mixer
-----

The mixer's own gain from rfm to ifm, with its LO port driven at a set level through a copy of the mixer bench (runs of 2026-12-21, a scratch deck that is not committed), on the present mixer with rhigh degeneration:

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 0.15 / 0.17 / 0.19 V of LO (dB)
     - gain fall at -27 dBm (dB)
   * - tt
     - -0.78 / -0.70 / -0.61
     - 0.29
   * - slow_cold
     - -1.60 / -1.47 / -1.33
     - 0.14
   * - fast_hot
     - 0.21 / 0.30 / 0.36
     - 0.43
   * - x01
     - -1.22 / -1.06 / -0.93
     - 0.15
   * - x02
     - -1.21 / -1.05 / -0.92
     - 0.17
   * - x05
     - 0.23 / 0.26 / 0.28
     - 0.35
   * - x06
     - 0.24 / 0.27 / 0.28
     - 0.36
   * - x08
     - -0.90 / -0.81 / -0.74
     - 0.51
   * - x11
     - -1.88 / -1.70 / -1.55
     -
   * - x13
     - 0.20 / 0.29 / 0.35
     - 0.42
   * - x14
     - 0.21 / 0.30 / 0.36
     - 0.43
   * - x15
     - -1.03 / -0.99 / -0.95
     - 0.37
   * - x16
     - -1.03 / -1.00 / -0.96
     - 0.38

Over the corners and crossings run both before and after the change (tt, slow_cold, fast_hot, x01, x02, x15 and x16) its spread at a held LO of 0.15 to 0.19 V is 2.0 dB, against 2.8 dB with rppd degeneration. x11 is the lowest run, at -1.88 dB with 0.15 V of LO.

Mixer-output gain
-----------------

The channel benches at the three locked corners, from the sign-off run of 2026-12-21 on this design (mixer-output gain at a 250 MHz IF, -40 dBm, the LO loop closed, dB):

.. list-table::
   :header-rows: 1

   * - corner
     - 57.25 GHz
     - 60.25 GHz
     - 64 GHz
     - vbc_max at 64 GHz (V)
   * - tt
     - 16.49
     - 16.55
     - 16.19
     - 0.258
   * - slow_cold
     - 13.57
     - 13.55
     - 12.94
     - 0.381
   * - fast_hot
     - 18.42
     - 18.55
     - 18.43
     - 0.377

At fast_hot the gain at 60.25 GHz is 0.05 dB above the 18.5 dB that the window allows. Over the crossings, the LNA's gain at each band edge added to the mixer's own gain at a held LO of 0.15 to 0.19 V gives an estimate of about 10.2 dB at x01 and 64 GHz and 18.3 dB at x06 and x16 and 64 GHz, inside the window by 0.2 dB at each end. The channel runs that would confirm it over the crossings were not made with the present design, and at the crossings where the loop's set point or range falls short (above) the LO is not held, so the window stands on the pending list (plan:gain_window).

Model
-----

The model bench at x16 gives a channel gain of 32.05 dB at 20 MHz and an ip1db of -26.76 dBm, with the LNA's input resistance fitted at 69.4 ohm. That meets the specification's -27 dBm but not the -26 dBm that the gain window aims for (plan:ip1db_crossings). A run on the detector with its sense tap (2026-12-22) gave the same figures there, and 24.78 dB and -20.53 dBm at x01. The other crossings were not run with the present design.

IF amplifier
------------

ifamp_loop at all sixteen crossings, on the present OTA (runs of 2026-12-21 in a scratch copy of the crossed configuration): the input pair's tail sink is at least 23.1 mV above its saturation voltage (x01), the differential phase margin at least 64.0 degrees (x05), the common-mode phase margin at least 51.9 degrees (x06) and the loop gain at 2 MHz at least 30.0 dB (x07). The ifamp bench gives HD3 of -74.1, -75.6 and -70.7 dBc at x01, x07 and x11.

Earlier crossings
-----------------

Before the level loop, eight crossings were run (slow_cold_high, fast_hot_low, slow_hot_low, typical_cold_high, slow_bcs_cold, slow_bcs_hot, fast_wcs_cold and fast_wcs_hot), which join two or three of the factors above at a time. The design review names them where a finding was covered there. They are replaced by the sixteen above, and their figures, which belong to the design before the loop, are kept in the history of this document.
