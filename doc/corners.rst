Crossed corners
===============

The locked corners (tt, slow_cold and fast_hot) join slow process with cold and low supply, and fast process with hot and high supply. Every figure must also hold where the specified ranges cross the other way. The channel bench and the shortest bench of each block are run at eight such crossings by

.. code-block:: none

   make crossed JOBS=2

which runs ``signoff sim crossed/crossed.toml`` with the benches listed in the Makefile at the corners below, with no mismatch samples. ``crossed/crossed.toml`` includes the sign-off configuration and adds these corners, so that the locked corners stay as they are. The figures here come from the run of 2026-12-21 on the design as committed with this document (the tripler and the LO amplifier extracted from their layout, every other block as its schematic, the model with its parameters from block runs at each crossing), and took 36 minutes of wall time and 69 CPU-minutes on two cores.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - resistors and capacitors
     - vcc, vdd_if (V)
     - temperature (C)
   * - slow_cold_high
     - ss, hbt wcs
     - wcs
     - 1.89, 1.26
     - -20
   * - fast_hot_low
     - ff, hbt bcs
     - bcs
     - 1.71, 1.14
     - 85
   * - slow_hot_low
     - ss, hbt wcs
     - wcs
     - 1.71, 1.14
     - 85
   * - typical_cold_high
     - tt
     - typical
     - 1.89, 1.26
     - -20
   * - slow_bcs_cold
     - ss, hbt wcs
     - bcs
     - 1.71, 1.14
     - -20
   * - slow_bcs_hot
     - ss, hbt wcs
     - bcs
     - 1.89, 1.26
     - 85
   * - fast_wcs_cold
     - ff, hbt bcs
     - wcs
     - 1.89, 1.26
     - -20
   * - fast_wcs_hot
     - ff, hbt bcs
     - wcs
     - 1.71, 1.14
     - 85

Every row of the sign-off configuration that these benches print is met at every crossing. The mixer-output gain spans 8.6 to 19.4 dB over them, and 13.7 to 15.1 dB over the locked corners. It is lowest with slow transistors at 85 C, where the LNA's gain falls with the transistors' speed at 60 GHz although its currents follow the bias, and the mixer's flat current gives a little less gain than a constant-gm one would.

The model bench takes its parameters from block runs at each crossing and gives:

.. list-table::
   :header-rows: 1

   * - corner
     - channel_cg (dB)
     - ip1db (dBm)
   * - slow_cold_high
     - 27.216
     - -22.532
   * - fast_hot_low
     - 28.170
     - -23.029
   * - slow_hot_low
     - 22.487
     - -19.590
   * - typical_cold_high
     - 29.596
     - -24.299
   * - slow_bcs_cold
     - 25.428
     - -20.963
   * - slow_bcs_hot
     - 21.775
     - -18.742
   * - fast_wcs_cold
     - 32.856
     - -26.912
   * - fast_wcs_hot
     - 29.752
     - -24.583

channel_cg holds its 20 dB everywhere, and ip1db is lowest at fast_wcs_cold, 0.09 dB inside its -27 dBm. There the LNA's gain to rfm is highest (19.7 dB in the lna bench against 16.3 dB at tt), because its gain at 60 GHz rises with the transistors' speed, and the mixer's input compresses first. With a constant-gm current in the mixer's RF pair this crossing gave -27.68 dBm, because the pair's linear range fell with its current at -20 C, so the pair now takes a current flat over temperature (design review, D9).

Channel
-------

.. list-table::
   :header-rows: 1

   * - corner
     - cg_mixer (dB)
     - vce_max (V)
     - vbc_max (V)
     - power (mW)
     - IF common mode (V)
   * - slow_cold_high
     - 14.0
     - 1.340
     - 0.251
     - 37.7
     - 0.619
   * - fast_hot_low
     - 14.9
     - 1.195
     - 0.259
     - 47.4
     - 0.576
   * - slow_hot_low
     - 9.4
     - 1.163
     - 0.154
     - 37.0
     - 0.554
   * - typical_cold_high
     - 16.2
     - 1.348
     - 0.300
     - 42.3
     - 0.618
   * - slow_bcs_cold
     - 12.2
     - 1.196
     - 0.330
     - 38.4
     - 0.541
   * - slow_bcs_hot
     - 8.6
     - 1.319
     - 0.177
     - 50.7
     - 0.629
   * - fast_wcs_cold
     - 19.4
     - 1.328
     - 0.329
     - 40.2
     - 0.616
   * - fast_wcs_hot
     - 16.5
     - 1.148
     - 0.262
     - 40.1
     - 0.574

LO chain
--------

The lochain bench runs the extracted tripler and LO amplifier, and the bias_loops bench steps the load on their two shunt regulators. The LO at lo_p is lowest at slow_hot_low, where the flat current meets the highest resistor values and the lowest supply. The regulators take their feed from vcc through a resistor and hold their output only as well as one shunt transistor can, so the LO chain still follows vcc a little: at slow_cold lo_p rises from 0.169 to 0.186 V and the bench's supply current from 9.22 to 9.76 mA over 1.71 to 1.89 V (``signoff sim signoff/sustrio.toml lochain --corner slow_cold --at vdd=1.71,1.89``, run of 2026-12-21).

.. list-table::
   :header-rows: 1

   * - corner
     - hrr2 (dB)
     - hrr1 (dB)
     - lo_p (V peak)
     - lo_spur (dB)
     - largest Vce (V)
     - largest Vbc (V)
     - trip_regulator (%)
     - loamp_regulator (%)
   * - slow_cold_high
     - 40.2
     - 44.4
     - 0.187
     - -51.6
     - 1.339
     - 0.197
     - 0.8
     - 1.4
   * - fast_hot_low
     - 39.8
     - 40.4
     - 0.145
     - -51.1
     - 1.187
     - 0.166
     - 0.7
     - 1.6
   * - slow_hot_low
     - 38.8
     - 40.5
     - 0.126
     - -56.9
     - 1.162
     - 0.133
     - 0.1
     - 0.6
   * - typical_cold_high
     - 40.3
     - 46.3
     - 0.202
     - -46.1
     - 1.346
     - 0.222
     - 1.3
     - 2.1
   * - slow_bcs_cold
     - 40.0
     - 43.5
     - 0.158
     - -47.4
     - 1.193
     - 0.327
     - 0.3
     - 1.7
   * - slow_bcs_hot
     - 39.9
     - 40.4
     - 0.145
     - -52.2
     - 1.318
     - 0.151
     - 0.9
     - 1.6
   * - fast_wcs_cold
     - 39.7
     - 47.1
     - 0.216
     - -47.5
     - 1.328
     - 0.243
     - 1.4
     - 2.0
   * - fast_wcs_hot
     - 39.7
     - 45.5
     - 0.180
     - -49.6
     - 1.147
     - 0.194
     - 0.3
     - 0.8

LNA and mixer
-------------

The lna bench's largest forward Vbc (up to 0.67 V at slow_bcs_cold) falls in its compression sweep, at drives that put about 0.3 V on rfm, far above the channel's operating level. In the channel runs above no HBT exceeds 0.33 V.

.. list-table::
   :header-rows: 1

   * - corner
     - LNA gain (dB)
     - worst s11 (dB)
     - NF (dB)
     - output 1 dB point (V)
     - mixer gain (dB)
     - mixer Vbc at -27 dBm (V)
   * - slow_cold_high
     - 15.4
     - -21.0
     - 5.12
     - 0.183
     - -1.49
     - 0.288
   * - fast_hot_low
     - 16.9
     - -19.7
     - 3.89
     - 0.309
     - -2.49
     - 0.298
   * - slow_hot_low
     - 12.5
     - -16.1
     - 5.77
     - 0.229
     - -2.90
     - 0.232
   * - typical_cold_high
     - 17.3
     - -17.1
     - 4.27
     - 0.213
     - -1.49
     - 0.318
   * - slow_bcs_cold
     - 14.1
     - -23.3
     - 5.25
     - 0.191
     - -2.04
     - 0.383
   * - slow_bcs_hot
     - 11.9
     - -16.6
     - 5.86
     - 0.257
     - -3.39
     - 0.226
   * - fast_wcs_cold
     - 19.7
     - -13.5
     - 3.49
     - 0.229
     - -1.27
     - 0.344
   * - fast_wcs_hot
     - 18.0
     - -18.9
     - 3.81
     - 0.286
     - -2.19
     - 0.309

IF amplifier
------------

The recovery column is the larger change of the 2 MHz pilot gain after the echo and after the vcc step.

.. list-table::
   :header-rows: 1

   * - corner
     - HD3 (dBc)
     - mid-band gain (dB)
     - 20 MHz gain (dB)
     - ifamp_pm (deg)
     - crossover (MHz)
     - cmfb_pm (deg)
     - start-up (mV)
     - servo settling (ms)
     - recovery gain (dB)
     - tone gain (dB)
   * - slow_cold_high
     - -83.1
     - 13.85
     - 13.79
     - 70.5
     - 75.8
     - 84.0
     - 6.2
     - 0.66
     - -0.03
     - -0.07
   * - fast_hot_low
     - -87.5
     - 13.72
     - 13.63
     - 70.3
     - 79.5
     - 72.4
     - 12.1
     - 0.18
     - -0.46
     - -0.15
   * - slow_hot_low
     - -72.2
     - 13.76
     - 13.57
     - 73.3
     - 60.5
     - 61.1
     - 3.3
     - 1.30
     - -0.56
     - -0.16
   * - typical_cold_high
     - -77.5
     - 13.85
     - 13.81
     - 68.3
     - 84.7
     - 84.0
     - 7.3
     - 0.32
     - -0.05
     - -0.07
   * - slow_bcs_cold
     - -79.9
     - 13.82
     - 13.81
     - 65.6
     - 83.6
     - 54.5
     - 5.9
     - 1.94
     - -0.20
     - -0.09
   * - slow_bcs_hot
     - -74.9
     - 13.76
     - 13.71
     - 68.8
     - 78.8
     - 63.5
     - 11.1
     - 0.88
     - -0.15
     - -0.15
   * - fast_wcs_cold
     - -65.0
     - 13.88
     - 13.79
     - 70.9
     - 79.2
     - 88.6
     - 11.2
     - 0.10
     - -0.15
     - -0.03
   * - fast_wcs_hot
     - -76.1
     - 13.78
     - 13.59
     - 74.3
     - 67.3
     - 80.9
     - 8.8
     - 0.18
     - -0.47
     - -0.11

Detector and bias
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - detector step (mV)
     - det low (V)
     - det high (V)
     - constant-gm output, ib_lna (uA)
     - flat output, ib_trip (uA)
     - ib_if (uA)
     - start-up draw (uA)
   * - slow_cold_high
     - 49.7
     - 0.706
     - 0.756
     - 76.4
     - 90.6
     - 15.3
     - 0.54
   * - fast_hot_low
     - 50.4
     - 0.658
     - 0.708
     - 132.7
     - 109.8
     - 26.6
     - 0.44
   * - slow_hot_low
     - 45.3
     - 0.647
     - 0.693
     - 108.3
     - 90.4
     - 21.7
     - 0.33
   * - typical_cold_high
     - 52.3
     - 0.712
     - 0.764
     - 84.1
     - 99.5
     - 16.8
     - 0.62
   * - slow_bcs_cold
     - 47.2
     - 0.586
     - 0.635
     - 92.7
     - 109.1
     - 18.5
     - 0.37
   * - slow_bcs_hot
     - 45.7
     - 0.756
     - 0.802
     - 131.9
     - 111.3
     - 26.4
     - 0.45
   * - fast_wcs_cold
     - 54.6
     - 0.720
     - 0.775
     - 76.7
     - 90.9
     - 15.4
     - 0.72
   * - fast_wcs_hot
     - 49.9
     - 0.663
     - 0.713
     - 109.2
     - 89.7
     - 21.8
     - 0.44

Test mode
---------

The testmode bench runs the whole channel with the test port's RTL loading 1010_0011 after power-up, and reads the tester tone at the IF output and atest against det 0.1 ms later, with the LO off. Its figures at the eight crossings are:

.. list-table::
   :header-rows: 1

   * - corner
     - tone gain (dB)
     - tone with tone_en low (dB)
     - det (V)
     - atest error (mV)
     - sdo read-back
   * - slow_cold_high
     - -0.07
     - -185.0
     - 0.678
     - 0.27
     - 163
   * - fast_hot_low
     - -0.15
     - -70.1
     - 0.630
     - 0.08
     - 163
   * - slow_hot_low
     - -0.16
     - -101.6
     - 0.623
     - 0.25
     - 163
   * - typical_cold_high
     - -0.07
     - -132.1
     - 0.681
     - 0.13
     - 163
   * - slow_bcs_cold
     - -0.09
     - -158.5
     - 0.558
     - 0.59
     - 163
   * - slow_bcs_hot
     - -0.15
     - -103.2
     - 0.732
     - 0.16
     - 163
   * - fast_wcs_cold
     - -0.01
     - -113.6
     - 0.687
     - 0.08
     - 163
   * - fast_wcs_hot
     - -0.11
     - -70.0
     - 0.635
     - 0.08
     - 163

The read-back of 163 is 1010_0011, the word written before it.

Before the repairs
------------------

The review of the first landing found the mixer-output gain at 4.8 dB at slow process, 1.71 V and 85 C (V6). Runs at these crossings during the rework found two more rows failing while the locked corners passed: the CMFB phase margin at 34.7 degrees at slow_bcs_cold on the first landing (where the LNA's gain was also down to 8.8 dB at slow_hot_low), and HD3 at -51.9 dBc at fast_hot_low and -58.5 dBc at slow_hot_low once the new bias was in. With the new bias the mixer-output gain was 8.24 dB at slow_bcs_hot before the LNA's bias was mended. The model bench, once it ran at the crossings, gave ip1db of -27.68 dBm at fast_wcs_cold while the mixer's RF pair took a constant-gm current. The causes and repairs are in the design failures, and the cases in the design review (V6, D4, D5, D8, D9).
