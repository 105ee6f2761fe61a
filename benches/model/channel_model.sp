model channel: the sustrio_model subcircuit with the channel bench's sources and load
.include model/sustrio_model.spice

xdut rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if 0 sustrio_model

vvcc vcc 0 {vdd}
vvdd_if vdd_if 0 {vdd_if}
vvcc_ok vcc_ok 0 {vdd_if}
vdet_en det_en 0 0
vtone_en tone_en 0 0
rtone tone 0 50
rmeter atest 0 1meg
cmeter atest 0 20p

vrf rf_src 0 dc 0 sin(0 {rf_emf} {rf_hz})
rrf rf_src rf_in 50
vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf} 20g 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 {lo_emf} 20g 0 0 180)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

rload if_p if_n 10k
cload_p if_p 0 2p
cload_n if_n 0 2p

.control
set num_threads=1
save if_p if_n xdut.ifm_p xdut.ifm_n
let two_pi = 2 * 3.141592653589793
set emf_list = ( {{emf_list}} )
let index = 0
foreach emf $emf_list
  let index = index + 1
  alter @vrf[sin] = [ 0 $emf {{rf_hz}} ]
  tran 0.5p {{stop}} 0 0.5p
  let two_pi = 2 * 3.141592653589793
  let vif = v(if_p) - v(if_n)
  let vmix = v(xdut.ifm_p) - v(xdut.ifm_n)
  let if_c = vif * cos(two_pi * {{if_hz}} * time)
  let if_s = vif * sin(two_pi * {{if_hz}} * time)
  let mix_c = vmix * cos(two_pi * {{if_hz}} * time)
  let mix_s = vmix * sin(two_pi * {{if_hz}} * time)
  meas tran if_ci integ if_c from={{start}} to={{stop}} > /dev/null
  meas tran if_si integ if_s from={{start}} to={{stop}} > /dev/null
  meas tran mix_ci integ mix_c from={{start}} to={{stop}} > /dev/null
  meas tran mix_si integ mix_s from={{start}} to={{stop}} > /dev/null
  let span = {{stop}} - {{start}}
  let if_pk = 2 / span * sqrt(if_ci^2 + if_si^2)
  let mix_pk = 2 / span * sqrt(mix_ci^2 + mix_si^2)
  echo "emf = $emf"
  echo "if_v = $&if_pk"
  echo "mixer_v = $&mix_pk"
  destroy all
end
.endc
.end
