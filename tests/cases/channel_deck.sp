* sustrio channel at 60.25 GHz with a 20 GHz lo
.include spice/lo_chain.spice
.include spice/sustrio.spice

* the operating point fails at fast_hot at the default vntol and abstol; 10 uV and 10 pA are
* still far below the rf and if levels read here
.option vntol=1e-5 abstol=1e-11

xdut rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if 0 sustrio

* supplies
vvcc vcc 0 {vdd}
vvdd_if vdd_if 0 {vdd_if}
vvcc_ok vcc_ok 0 {vdd_if}

* test controls at reset, tester idle
vdet_en det_en 0 0
vtone_en tone_en 0 0
rtone tone 0 50
rmeter atest 0 1meg
cmeter atest 0 20p

* antenna: -40 dBm available, 50 ohm
vrf rf_src 0 dc 0 sin(0 6.3246m 60.25g)
rrf rf_src rf_in 50

* 20 GHz synthesizer: 0 dBm available a side, 50 ohm, ground referenced
vlo_p lo_src_p 0 dc 0 sin(0 0.63246 20g 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 0.63246 20g 0 0 180)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* if load: 10 kohm differential, 2 pF a side
rload if_p if_n 10k
cload_p if_p 0 2p
cload_n if_n 0 2p

* the if amplifier starts where its precharge leaves it at power-up. Without these values the
* operating point lands in the all-off state, which the precharge rules out on silicon; the
* if_cm_v row shows that the amplifier is in its working state during the run
.ic v(xdut.xifamp.gp)={vdd_if/2-0.04} v(xdut.xifamp.gn)={vdd_if/2-0.04} v(if_p)={vdd_if/2} v(if_n)={vdd_if/2}

.control
set num_threads=1
tran 0.5p 10n 0 0.5p
set filetype=binary
write channel.raw
.endc
.end
