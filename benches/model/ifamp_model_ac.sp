if amplifier model response, driven through the mixer model's output resistance and capacitance

vin_p src_p 0 dc 0 ac 0.5
vin_n src_n 0 dc 0 ac 0.5 180
rin_p src_p ifm_p {mix_r_out}
rin_n src_n ifm_n {mix_r_out}
cin_p ifm_p 0 {mix_c_out}
cin_n ifm_n 0 {mix_c_out}
nifamp ifm_p ifm_n 0 if_p if_n 0 sustrio_ifamp_fit
.model sustrio_ifamp_fit sustrio_ifamp c_in={if_c_in} c_tone={if_c_tone} gain={if_gain}
+ tone_gain={if_tone_gain} f_low={if_f_low} f_pole1={if_f_pole1} f_pole2={if_f_pole2}
+ v_sat={if_v_sat} v_cm={if_v_cm} r_out={if_r_out}
rload if_p if_n 10k
cload_p if_p 0 2p
cload_n if_n 0 2p

.control
set num_threads=1
ac dec 20 1e3 1e9
let h = abs((v(if_p) - v(if_n)) / (v(src_p) - v(src_n)))
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let m = real(h[k])
  echo "ac_f = $&f"
  echo "ac_gain = $&m"
  let k = k + 1
end
.endc
.end
