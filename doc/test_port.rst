Serial test port
================

The test port, ``rtl/test_port.sv``, is an 8-bit shift register clocked by the rising edge of sclk while sen is low, followed by a control register that is loaded on the rising edge of sen. It runs from vdd_if. The shift register keeps the word written last between transfers, so it is also the read-back of the control register, and the two test controls are the only flip-flops loaded by sen. They are loaded already decoded, so that a write never glitches a test switch. rst_n clears both registers asynchronously. The logic is ten flip-flops and a few gates.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - sclk
     - input
     - shift clock, rising edge, at most 10 MHz
   * - sdi
     - input
     - serial data, sampled on the rising edge of sclk while sen is low
   * - sen
     - input
     - low for a transfer, its rising edge loads the control register
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sdo
     - output
     - bit 7 of the shift register
   * - det_en
     - output
     - detector to atest
   * - tone_en
     - output
     - tester tone to the IF amplifier input

Register
--------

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

A word without the key 1010 in bits 7:4 leaves both test controls low, whatever bits 1:0 hold, and is still read back as written.

Transfer
--------

A word is sent most significant bit first. With sclk low and sen high at rest, a transfer runs as follows:

1. sen falls at least half a sclk period (50 ns) before the first rising edge of sclk.
2. For each of the eight bits, bit 7 first, sdi is set while sclk is low and the port samples it on the rising edge of sclk.
3. sen rises with sclk low, at least half a period after the eighth rising edge. The control register then takes the new word, and det_en and tone_en follow within one period.
4. After tone_en is asserted, the tester waits 0.1 ms, because the step on the tone node settles through the IF amplifier.

sdo shows bit 7 of the shift register at all times. From the end of one transfer until the first rising edge of the next it holds bit 7 of the word written last, and each rising edge of sclk moves the next lower bit onto it. The tester therefore reads sdo just before each rising edge, at the same edges at which the port samples sdi, and receives the previous word bit 7 first. After a reset sdo reads 0. A transfer of more than eight bits keeps the last eight.

Timing
------

The constraints of the flow (``flow/test_port.sdc``) describe the tester's edges:

.. list-table::
   :header-rows: 1

   * - signal
     - timing
   * - sclk
     - period at least 100 ns
   * - sdi, sen
     - change within 5 ns of a falling edge of sclk
   * - rst_n
     - changes 20 to 30 ns after a rising edge of sclk, with no transfer running
   * - sdo
     - read at the next rising edge of sclk, 10 ns of tester setup, no hold time
   * - det_en, tone_en
     - settled within 100 ns of the rising edge of sen, not sampled

sen is both the clock of the control register and the shift enable of the shift register. It is declared as a clock of twice the sclk period with its edges on falling edges of sclk. Its own edges then time the enable path to the next rising edge of sclk in both directions, and the input delay on the port covers the 5 ns of tester skew. A 5 ns uncertainty from sclk to sen covers the same skew where sen is the clock.

Reset
-----

Every flip-flop has an asynchronous clear, so the outputs are known as soon as rst_n is low, whatever sclk, sen and sdi do. In simulation the clear acts on the falling edge of rst_n, so a testbench must drive rst_n from unknown or high to low. One that holds it low from time zero without an event leaves the registers unknown until the first clock edge.

Verification
------------

``make rtl`` lints the port in Verilator (``-Wall``) and compiles it in Icarus (``-g2012``) and in Yosys through read_slang.

The reset bench (``benches/test_port_reset.sv``, run by ``scripts/reset_test.py``) starts with every input unknown and no initial value in the design. It checks the three outputs for unknown values and for their reset value at 26 points: after reset at power-up, after a reset in the middle of a shift with sclk high, while sclk and sen toggle under reset with sdi high and then unknown, with sclk and sen unknown, on the same time step as a rising edge of sclk and of sen, and after a 1 ns reset pulse. Before each case it writes 1010_0011 and requires all three outputs high, so that the reset has something to clear. It prints unknown_outputs (0 to 3) and wrong_outputs, and the script exits non-zero when the compilation or the run fails or a count is missing.

The testmode bench (``benches/testmode.sp``) runs the port's vvp from ``make rtl`` in Icarus through ngspice's d_cosim, on the transistor-level channel at every corner. The tester's lines reach the port at vdd_if with 3 ns edges, through adc bridges with one threshold at vdd_if / 2, and det_en and tone_en leave it through dac bridges at vdd_if and 2 kohm. The tester pulses rst_n 1 us after power-up and writes 1010_0011 at 10 MHz, loaded by sen at 20 us, and reads the channel 0.1 ms later. sdo reads 0 during that transfer and 1010_0011 when the word is sent again after the read. With the planted key fault the same command leaves both controls low, and the tone gain falls to -106 dB at tt.

The flow (``scripts/flow.py``) takes the port through the kit's stock OpenROAD flow with ``flow/config.mk``, in a working folder under the sign-off run folder (``build/flow`` when run by hand). It runs make from that folder, so that no step writes into the flow's install. The flow repairs at the slow and fast corners of the kit's Liberty (1.08 V and 125 C, 1.32 V and -40 C), which lie outside the range of vdd_if and temperature on both sides.

The block is 120 um square with an 80 um core, which its cells fill to 15%. It meets the kit's density rules on its own, with fill in three steps:

1. Before global routing, ``flow/decap_fill.tcl`` fills the rows with decap cells (sg13g2_decap_8 and sg13g2_decap_4, with sg13g2_fill_2 and sg13g2_fill_1 in the narrower gaps).
2. OpenROAD's metal fill, with the platform's rules (``fill.json``), covers the whole die instead of the core (``flow/metal_fill.tcl``).
3. The kit's fill script (``libs.tech/klayout/tech/scripts/filler.py``) fills Activ, GatPoly and all metals of a copy of the final GDS. It fills only inside the holes of the EdgeSeal layer, so ``flow/seal_frame.py`` draws an EdgeSeal frame around the die of the copy before the fill and erases it after.

After routing and fill the script counts:

.. list-table::
   :header-rows: 1

   * - figure
     - source
   * - route_violations
     - the detailed router's DRC report
   * - antenna_violations
     - check_antennas on the final database, nets in violation
   * - drc_violations
     - the platform's full KLayout deck (sg13g2_maximal, which includes the fill rules) on the filled GDS, density rules off
   * - density_violations
     - the same deck with its density rules, less the run without them
   * - violations
     - the sum of the four above
   * - setup_slack_ns, hold_slack_ns
     - worst of the slow and fast corners, each timed alone in OpenROAD with a 5% derate (set_timing_derate -early 0.95 -late 1.05), on the extracted parasitics
   * - electrical_violations
     - slew, load and fanout violations at both corners

The script fails when the two DRC runs differ in a rule other than a density rule. The timing run also fails when check_setup reports an unconstrained endpoint, a missing clock or a loop. The parasitics are extracted before the kit's fill. The figures of ``signoff sim signoff/sustrio.toml flow --samples 0 -j 2 --out build/scratch/flow`` (104 s of wall time, 2026-12-21) are:

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worst
   * - setup slack
     - 14.99 ns
     - 15.00 ns
     - 14.99 ns
   * - hold slack
     - 0.43 ns
     - 0.18 ns
     - 0.18 ns
   * - violations
     -
     -
     - 0
   * - density findings
     -
     -
     - 0

The worst setup path is the release of rst_n against the rising edge of sen, and the worst hold path is a bit of the shift register into its neighbour.

The densities of the filled GDS of that run, over the whole block, are:

.. list-table::
   :header-rows: 1

   * - layer
     - density
     - rule
   * - Activ
     - 39.7%
     - 35 to 55% (AFil.g/g1)
   * - GatPoly
     - 28.5%
     - at least 15% (GFil.g)
   * - Metal1
     - 38.8%
     - 35 to 60% (M1.j/k)
   * - Metal2
     - 36.4%
     - 35 to 60% (M2.j/k)
   * - Metal3
     - 37.4%
     - 35 to 60% (M3.j/k)
   * - Metal4
     - 38.9%
     - 35 to 60% (M4.j/k)
   * - Metal5
     - 41.0%
     - 35 to 60% (M5.j/k)
   * - TopMetal1
     - 39.3%
     - 25 to 70% (TM1.c/d)
   * - TopMetal2
     - 36.9%
     - 25 to 70% (TM2.c/d)

Less fill leaves density findings:

.. list-table::
   :header-rows: 1

   * - fill
     - density findings
     - below the minimum
   * - filler cells, OpenROAD's metal fill over the core, no kit fill
     - 13
     - Activ, GatPoly and Metal1 to Metal5 over the block, and Activ and Metal1 to Metal5 in the 800 um windows
   * - the same and the kit's fill in an EdgeSeal frame
     - 4
     - Activ 32.5%, Metal1 27.1%, Metal3 31.8%, Metal4 34.4%
   * - the same with a 60 um core
     - 2
     - Metal1 34.96%, Metal3 32.9%
   * - decap cells in the rows of the 80 um core, OpenROAD's metal fill over the core, the kit's fill
     - 2
     - Metal3 31.8%, Metal4 34.4%

Without the frame the kit's fill adds nothing. Between the rails of the rows it finds no room, so filler cells leave Activ and Metal1 short, while decap cells hold about 38% Activ and 43% Metal1. In the margin, the straps of the power ring leave strips narrower than the kit's 4 um squares of Metal3 to Metal5, which OpenROAD's 2 um wide fill shapes still fill. A core of 40 um leaves the stock power grid no room for its straps (PDN-0185).

The flow's ``make lvs`` fails as installed and is not used, so the routed block has no LVS. The planted fault ``tests/faults/key_wrong_bits.patch`` compares the key with bits 3:0 in place of bits 7:4.
