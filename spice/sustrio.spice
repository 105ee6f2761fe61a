* sustrio receive channel
.subckt sustrio rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if gnd

* bias
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if gnd bias

* signal path
xlna rf_in rfm vcc gnd ib_lna lna
xmixer rfm lo_p lo_n ifm_p ifm_n vcc gnd ib_mix mixer
xifamp ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if gnd ib_if ifamp

* lo path, its level held by the loop from det to the lo amplifier's bias
xlo lo_in_p lo_in_n lo_p lo_n vcc gnd ib_trip loamp_ctl lo_chain
xdetector lo_p lo_n det sense vcc gnd ib_det detector
xloop sense ib_loamp loamp_ctl vcc vdd_if gnd lo_loop

* test access, off after reset
xdet_switch det atest det_en vdd_if gnd test_switch
xtone_switch tone tone_in tone_en vdd_if gnd test_switch

* wire loads between blocks
xwire_rfm rfm gnd cparasitic C=8f
xwire_lo_p lo_p gnd cparasitic C=10f
xwire_lo_n lo_n gnd cparasitic C=10f
xwire_ifm_p ifm_p gnd cparasitic C=20f
xwire_ifm_n ifm_n gnd cparasitic C=20f
xwire_det det gnd cparasitic C=15f
xwire_sense sense gnd cparasitic C=15f
xwire_tone tone_in gnd cparasitic C=15f
.ends sustrio
