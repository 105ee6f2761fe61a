* sustrio channel model, one verilog-a instance a block
* parameters come from the .param lines that scripts/model.py params writes at each corner
.subckt sustrio_model rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if gnd

* signal path
nlna rf_in rfm gnd sustrio_lna_fit
nmixer rfm lo_p lo_n ifm_p ifm_n vcc gnd sustrio_mixer_fit
nifamp ifm_p ifm_n tone_in if_p if_n gnd sustrio_ifamp_fit

* lo path
nlo lo_in_p lo_in_n lo_p lo_n vcc gnd sustrio_lo_chain_fit
ndetector lo_p lo_n det gnd sustrio_detector_fit

* test access
ndet_switch det atest det_en vdd_if gnd sustrio_det_switch_fit
ntone_switch tone tone_in tone_en vdd_if gnd sustrio_tone_switch_fit

* vcc_ok is not modelled: the model starts in the working state that the precharge sets up
rvcc_ok vcc_ok gnd 1e12

.model sustrio_lna_fit sustrio_lna r_in={lna_r_in} gain={lna_gain} v_sat={lna_v_sat} r_out={lna_r_out}
.model sustrio_mixer_fit sustrio_mixer gain={mix_gain} v_lo={mix_v_lo} v_sat={mix_v_sat}
+ v_drop={mix_v_drop} r_out={mix_r_out} c_out={mix_c_out}
.model sustrio_ifamp_fit sustrio_ifamp c_in={if_c_in} c_tone={if_c_tone} gain={if_gain}
+ tone_gain={if_tone_gain} f_low={if_f_low} f_pole1={if_f_pole1} f_pole2={if_f_pole2}
+ v_sat={if_v_sat} v_cm={if_v_cm} r_out={if_r_out}
.model sustrio_lo_chain_fit sustrio_lo_chain r_in={lo_r_in} v_in={lo_v_in} v_dc={lo_v_dc}
+ h1_p={lo_h1_p} h2_p={lo_h2_p} h3_p={lo_h3_p} h1_n={lo_h1_n} h2_n={lo_h2_n} h3_n={lo_h3_n}
.model sustrio_detector_fit sustrio_detector offset={det_offset} slope={det_slope} tau={det_tau}
+ r_out={det_r_out}
.model sustrio_det_switch_fit sustrio_test_switch r_on={det_sw_r_on} r_pull={det_sw_r_pull}
+ v_mid={det_sw_v_mid} v_width={det_sw_v_width}
.model sustrio_tone_switch_fit sustrio_test_switch r_on={tone_sw_r_on} r_pull={tone_sw_r_pull}
+ v_mid={tone_sw_v_mid} v_width={tone_sw_v_width}
.ends sustrio_model
