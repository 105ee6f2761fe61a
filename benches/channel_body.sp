* body of the channel decks, which set rf_dbm, rf_hz, lo_dbm and lo_hz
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

* antenna: rf_dbm available, 50 ohm
vrf rf_src 0 dc 0 sin(0 {sqrt(0.4 * pow(10, rf_dbm / 10))} {rf_hz})
rrf rf_src rf_in 50

* synthesizer: lo_dbm available a side, 50 ohm, ground referenced
vlo_p lo_src_p 0 dc 0 sin(0 {sqrt(0.4 * pow(10, lo_dbm / 10))} {lo_hz} 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 {sqrt(0.4 * pow(10, lo_dbm / 10))} {lo_hz} 0 0 180)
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
* the lo level loop starts near its level at tt. Away from tt its integrator pulls in over about
* 10 ns, so the run is read over its last 8 ns, from 14 ns
.ic v(xdut.xloop.int)=0.5 v(xdut.xloop.o1)=0.7 v(xdut.xloop.zero)=0.7

.control
set num_threads=1

* the nodes that scripts/measure.py reads: every HBT's terminals, one line a cell, the rf source,
* the if outputs and the supplies. `python3 scripts/measure.py saves` prints these lines from a run
* folder, and the measurement names any node that a changed cell leaves out
save v(xdut.xbias.net2) v(xdut.xbias.net4) v(xdut.xbias.net5) v(xdut.xbias.pg) v(xdut.xbias.vb) v(xdut.xbias.vcasc)
save v(vcc) v(xdut.ib_det) v(xdut.lo_n) v(xdut.lo_p) v(xdut.xdetector.hold) v(xdut.xdetector.mirror_emitter) v(xdut.xdetector.replica_emitter)
save v(xdut.ib_lna) v(xdut.xlna.b1) v(xdut.xlna.b2) v(xdut.xlna.c1) v(xdut.xlna.c2) v(xdut.xlna.e1) v(xdut.xlna.e2) v(xdut.xlna.eb) v(xdut.xlna.net1) v(xdut.xlna.net2) v(xdut.xlna.net3) v(xdut.xlna.net4) v(xdut.xlna.o1) v(xdut.xlna.o2) v(xdut.xlna.vb)
save v(xdut.loamp_ctl) v(xdut.xlo.xamp.base_bias) v(xdut.xlo.xamp.base_n) v(xdut.xlo.xamp.base_p) v(xdut.xlo.xamp.cascode_n) v(xdut.xlo.xamp.cascode_p) v(xdut.xlo.xamp.mirror_emitter) v(xdut.xlo.xamp.replica_emitter) v(xdut.xlo.xamp.shift) v(xdut.xlo.xamp.tail)
save v(xdut.ib_trip) v(xdut.xlo.lo3_n) v(xdut.xlo.lo3_p) v(xdut.xlo.tail_top) v(xdut.xlo.xtrip.base_n) v(xdut.xlo.xtrip.base_p) v(xdut.xlo.xtrip.mirror_emitter) v(xdut.xlo.xtrip.pair_bias) v(xdut.xlo.xtrip.regulator) v(xdut.xlo.xtrip.replica_emitter) v(xdut.xlo.xtrip.shift)
save v(xdut.ib_loamp) v(xdut.xloop.rb) v(xdut.xloop.rd) v(xdut.xloop.rep_hold) v(xdut.xloop.rs) v(xdut.xloop.step)
save v(xdut.ib_mix) v(xdut.ifm_n) v(xdut.ifm_p) v(xdut.rfm) v(xdut.xmixer.d1) v(xdut.xmixer.d2) v(xdut.xmixer.eb) v(xdut.xmixer.quad_bias) v(xdut.xmixer.quad_emitter) v(xdut.xmixer.quad_n) v(xdut.xmixer.quad_p) v(xdut.xmixer.quad_sink) v(xdut.xmixer.rfb) v(xdut.xmixer.x1) v(xdut.xmixer.x2)
save v(rf_src) v(if_p) v(if_n) v(vdd_if)
save i(vvcc) i(vvdd_if)
save v(xdut.det) v(xdut.xloop.int)

tran 0.5p 22n 13.5n 0.5p
set filetype=binary
write channel.raw
.endc
