.include spice/coil.spice
.include spice/lo_chain.spice

* supplies; the lo chain on its own source, so that its current can be read
vcc vcc 0 {vdd}
vcc_chain vcc_chain 0 {vdd}
vif vdd_if 0 {vdd_if}

* lo from 50 ohm, antiphase, 0.6325 V for 0 dBm a side
vlo_p src_p 0 sin(0 {lo_emf} {lo_hz} 0 0 0)
vlo_n src_n 0 sin(0 {lo_emf} {lo_hz} 0 0 180)
rsrc_p src_p lo_in_p 50
rsrc_n src_n lo_in_n 50

xchain lo_in_p lo_in_n lo_p lo_n vcc_chain gnd ib_trip loamp_ctl lo_chain

* level loop from the detector to the lo amplifier's bias
xloop sense ib_loamp loamp_ctl vcc vdd_if gnd lo_loop

* loads on the lo port, with the wire load that the channel puts on lo_p and lo_n
xwire_lo_p lo_p gnd cparasitic C=10f
xwire_lo_n lo_n gnd cparasitic C=10f
xmix rfm lo_p lo_n ifm_p ifm_n vcc gnd ib_mix mixer
xdet lo_p lo_n det sense vcc gnd ib_det detector

* mixer rf input behind its dc block, if outputs into the if amplifier input capacitors
crf rfm rf_src 1p
rrf rf_src 0 50
cif_p ifm_p 0 1p
cif_n ifm_n 0 1p

xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if gnd bias

* bias outputs of blocks not in this bench, held near one vbe
rib_lna ib_lna 0 8k
rib_if ib_if 0 8k
