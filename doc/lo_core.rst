Drawn LO core
=============

The tripler and the LO amplifier are drawn as two cells, tripler and lo_amp, by one Magic Tcl script, ``layout/lo_core.tcl``. ``make layout`` runs it and writes ``build/layout/tripler.gds`` and ``build/layout/lo_amp.gds``. The cells hold devices and wiring only. The coils stay in ``spice/lo_chain.spice`` and meet the cells at pins on TopMetal2 at the cell edge.

.. image:: lo_core.png

The picture shows tripler above lo_amp in the kit's layer colours. It is made from the GDS of ``make layout`` by ``scripts/datasheet.py`` through ``make datasheet``, and is committed with that script.

Devices
-------

Every npn13G2 is the kit's single-emitter cell from ``sg13g2_pr.gds``, read after ``gds readonly true``, so a device of four emitters in the first schematic is four cells and four instances now. The resistors and MIM capacitors come from Magic's generators (rppd with ``bar 0`` and no guard ring, cap_cmim with no guard ring). Magic has no EXTBlock layer, so ``layout/extblock.py`` adds it over each rppd's pSD in the GDS that Magic writes, as the kit's own rppd has it. The device sizes are one table at the top of the script.

Matching
--------

Each pair is a row of abutting cells on the centre line of its cell, with the left half as drawn and the right half mirrored:

.. list-table::
   :header-rows: 1

   * - cell
     - row
     - A
     - B
   * - tripler
     - pair, ABBA BAAB
     - XQ1A-D (base_p, lo3_p)
     - XQ2A-D (base_n, lo3_n)
   * - lo_amp
     - input pair, ABBA
     - XQ1A-B (base_p, cascode_p)
     - XQ2A-B (base_n, cascode_n)
   * - lo_amp
     - cascodes, ABBA, above the input pair
     - XQ3A-B (cascode_p, lo_n)
     - XQ4A-B (cascode_n, lo_p)

The collectors and bases leave each device on M1 and M2 and reach two M3 buses of the row, one nearer the row and one farther from it. Each net of a pair takes the near bus over one half of the row and the far bus over the other, and the two nets cross on the centre line, where one passes under the other on an M2 bridge at right angles. Both nets so see the same wiring. The emitters meet on one M3 strap, and the tail leaves it through two M4 drops at the cell boundaries either side of the centre line, so that it crosses each base net once on its near bus and once on its far bus. The coupling capacitors (XC1, XC2) are mirrored about the centre line, and the tripler's tail capacitor and load tuning capacitor sit on it. Each row has its own ring of substrate ties on M1, tied to gnd.

The lo_amp tank is tuned by one capacitor a side from the coil pin to gnd (XC3A, XC3B), mirrored about the centre line, and not by one capacitor across the tank. The cascodes' output has a negative common-mode conductance over 50 to 150 GHz, about -1.5 mS near 100 GHz at fast_hot. With the tuning across the tank the output common mode resonated with the coils near 98 GHz, where the coils' loss is smaller than that. The extracted cell then grew a 97 GHz line of 24 mV at lo_p at fast_hot, and at fast_hot and -20 C it oscillated at 98 GHz with 0.23 V. With the tuning to gnd the common mode resonates between 69 and 78 GHz, and the net conductance there is at least +1.06 mS (fast_hot, at the operating point with the LO off).

The bias sections (replica, mirror, level shift, shunt regulator, feed and decoupling) are one procedure a cell, beside the pair and away from its centre line, so that they can be redrawn without touching the pair, the capacitors or the tank nodes.

Ports
-----

Every port is labelled on metal in the cell itself.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - layer
     - place
   * - tripler
     - lo3_p, lo3_n (load coils)
     - TopMetal2
     - top edge, 13.4 um either side of the centre line
   * - tripler
     - tail_top, tail_bot (tail coil)
     - TopMetal2
     - bottom edge, below the tail capacitor
   * - tripler
     - lo_in_p, lo_in_n
     - TopMetal1
     - top plates of XC1 and XC2
   * - tripler
     - bias, vcc, gnd
     - Metal3, Metal3, Metal1
     - bias section, its feed resistor, bottom edge
   * - lo_amp
     - lo_p, lo_n (tank coils)
     - TopMetal2
     - top edge, 6.7 um either side of the centre line
   * - lo_amp
     - lo3_p, lo3_n
     - TopMetal1
     - top plates of XC1 and XC2
   * - lo_amp
     - bias, vcc, gnd
     - Metal3, Metal3, Metal1
     - bias section, feed route, bottom edge

Tuning
------

Both tanks were retuned in their capacitors, in schematic and layout, with the extracted wiring in place of the estimated wire loads, which no longer sit in lo_chain. The tripler's load capacitor XC4 went from 5 to 4.1 um a side, which keeps lo_p at its nominal level at tt. The lo_amp's 3.2 um capacitor across the tank became two capacitors of 4.55 um a side to gnd, for the stability reason above.

The coils, which sit in lo_chain, are 60 pH for the tripler's loads and 62 pH for the LO amplifier's tank, so that at typical capacitance the loads lie near 61 GHz and the tank near 60 GHz, and each capacitor corner moves them towards one band edge. The LO level loop (lo_loop, outside the drawn core) sets the current into the lo_amp's bias pin, and the drawn cells are unchanged by it.

Wiring capacitance of the tank and pair nets from ``signoff extract signoff/lo_core.toml tripler lo_amp`` (run of 2026-12-21), in fF:

.. list-table::
   :header-rows: 1

   * - cell
     - net pair
     - to gnd, p
     - to gnd, n
     - between them
   * - tripler
     - lo3_p, lo3_n
     - 8.47
     - 8.86
     - 4.67
   * - tripler
     - base_p, base_n
     - 15.03
     - 15.20
     - 3.58
   * - lo_amp
     - lo_p, lo_n
     - 5.96
     - 5.90
     - 2.33
   * - lo_amp
     - base_p, base_n
     - 8.57
     - 8.51
     - 1.83
   * - lo_amp
     - cascode_p, cascode_n
     - 4.33
     - 4.20
     - 2.23

The 0.4 fF between lo3_p and lo3_n comes from XC4, whose bottom plate (Metal5, lo3_n) lies nearer the substrate than its top plate. An added 0.45 fF on lo3_p moved HRR2 at tt by 0.03 dB, so it is left.

Verification
------------

``signoff/lo_core.toml`` is a configuration of kind analog that lists tripler and lo_amp, repeats the corners of the channel's specification and holds the hrr2 row on the lochain bench. The lochain bench's mixer, detector, bias and level loop are not drawn and are given as plain subcircuits made from their schematics (``build/subckt``, by ``make netlists``). ``signoff/sustrio.toml`` gives both cells their layout, so that every bench of the channel simulates their extracted netlists (capacitance only).

``signoff run signoff/lo_core.toml`` (run of 2026-12-21, on the design as committed with this document) ends in SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - check
     - result
     - time
   * - drc, the kit's KLayout decks on one thread each
     - no violation in either cell
     - 17 s
   * - lvs
     - both cells match their schematics
     - under 1 s
   * - pex
     - 157.7 fF (tripler) and 114.6 fF (lo_amp) of wiring
     - under 1 s
   * - spec, hrr2 at least 25 dB, lochain with the level loop closed (24 ns a run)
     - 39.7 (tt), 39.2 (slow_cold), 40.6 (fast_hot) dB
     - 357 s on two cores
   * - faults, the planted off-by-one in the pair placement
     - caught by lvs
     - 5 s

The lochain bench on the extracted cells, with the level loop closed, in the same run of ``signoff run signoff/lo_core.toml``:

.. list-table::
   :header-rows: 1

   * - corner
     - hrr2 (dB)
     - hrr1 (dB)
     - lo_p (V peak)
     - lo3_p (V peak)
     - largest Vce (V)
   * - tt
     - 39.71
     - 46.49
     - 0.171
     - 0.144
     - 1.257
   * - slow_cold
     - 39.22
     - 44.25
     - 0.163
     - 0.129
     - 1.183
   * - fast_hot
     - 40.60
     - 40.97
     - 0.177
     - 0.125
     - 1.346

The 20 mismatch samples of hrr2_mismatch and the crossed corners were not run again with the loop for this table. The band edges and the crossings with the loop are in the design failures (LO chain).

Magic extracts no inductance and, here, no wire resistance, so the leads from the pins to the coils and the straps of the pairs carry capacitance only in simulation.
