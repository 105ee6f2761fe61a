mixer block run for the model: lna and mixer with the lo port held at the corner's lo waveform

vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if 0 bias

* bias outputs of other blocks held near one vbe
rib_trip ib_trip 0 8k
rib_loamp ib_loamp 0 8k
rib_det ib_det 0 8k
rib_if ib_if 0 8k

vsrc src 0 dc 0 ac 1 sin(0 {rf_emf * rf_scale} 60.25e9)
rsrc src rf_in 50
xlna rf_in rfm vcc 0 ib_lna lna
xmix rfm lo_p lo_n ifm_p ifm_n vcc 0 ib_mix mixer
xwire_rfm rfm 0 cparasitic C=8f
xwire_ifm_p ifm_p 0 cparasitic C=20f
xwire_ifm_n ifm_n 0 cparasitic C=20f

* lo port forced to the 60 GHz line that the lo chain block run gives, lo_scale times over
vlop lo_p 0 dc {vdd + lo_dc} sin({vdd + lo_dc} {lo_scale * lo_amp_p} 60e9 0 0 {lo_phase_p})
vlon lo_n 0 dc {vdd + lo_dc} sin({vdd + lo_dc} {lo_scale * lo_amp_n} 60e9 0 0 {lo_phase_n})

* if outputs into fixed capacitors, which the fit takes out again
cif_p ifm_p 0 {c_load}
cif_n ifm_n 0 {c_load}
iout_p 0 ifm_p dc 0 ac 0
iout_n 0 ifm_n dc 0 ac 0
irfm 0 rfm dc 0 ac 0

.control
set num_threads=1

* lna gain and output impedance at the mixer, lo static
op
ac lin 41 55e9 65e9
let g = v(rfm) / 0.5
let k = 1
while k <= length(frequency)
  let f = real(frequency[k - 1])
  let gr = real(g[k - 1])
  let gi = imag(g[k - 1])
  echo "lna_ac_f = $&f"
  echo "lna_ac_re = $&gr"
  echo "lna_ac_im = $&gi"
  let k = k + 1
end
let g_rf = abs(g[21])
set g_text = "$&g_rf"

* lna output impedance with the mixer input across it
alter vsrc acmag=0
alter irfm acmag=1
ac lin 1 60.25e9 60.25e9
let zr = real(v(rfm))
let zi = imag(v(rfm))
echo "lna_zout_re = $&zr"
echo "lna_zout_im = $&zi"
alter irfm acmag=0

* output impedance at the if outputs, differential current
alter iout_p acmag=1
alter iout_n acmag=-1
ac lin 3 50e6 250e6
let z = v(ifm_p) - v(ifm_n)
let zr = real(z[2])
let zi = imag(z[2])
let zr_low = real(z[0])
echo "mixer_zout_re = $&zr"
echo "mixer_zout_im = $&zi"
echo "mixer_zout_low_re = $&zr_low"
alter iout_p acmag=0
alter iout_n acmag=0

* rf_in at the small drive, for the lna's input resistance
save rf_in rfm ifm_p ifm_n vcc

* conversion gain at the lo level, then at half of it, then at each rf drive of the compression fit
* with the lo level back: one if cycle after 1.5 ns
set run_name = ( small half {{drive_names}} )
set run_scale = ( 1 1 {{drive_scales}} )
foreach run {{run_numbers}}
  if $run ge 2
    if $run eq 2
      alterparam lo_scale = 0.5
    else
      alterparam lo_scale = 1
    end
    set scale_text = $run_scale[$run]
    alterparam rf_scale = $scale_text
    reset
  end
  tran 0.5p 5.5n 0 0.5p
  let two_pi = 2 * 3.141592653589793
  let vifd = v(ifm_p) - v(ifm_n)
  let if_c = vifd * cos(two_pi * 250e6 * time)
  let if_s = vifd * sin(two_pi * 250e6 * time)
  let rf_c = v(rfm) * cos(two_pi * 60.25e9 * time)
  let rf_s = v(rfm) * sin(two_pi * 60.25e9 * time)
  meas tran if_ci integ if_c from=1.5n to=5.5n > /dev/null
  meas tran if_si integ if_s from=1.5n to=5.5n > /dev/null
  meas tran rf_ci integ rf_c from=1.5n to=5.5n > /dev/null
  meas tran rf_si integ rf_s from=1.5n to=5.5n > /dev/null
  let if_pk = 2 / 4n * sqrt(if_ci^2 + if_si^2)
  let rf_pk = 2 / 4n * sqrt(rf_ci^2 + rf_si^2)
  echo "$run_name[$run]_if_v = $&if_pk"
  echo "$run_name[$run]_rfm_v = $&rf_pk"
  if $run eq 1
    let in_c = v(rf_in) * cos(two_pi * 60.25e9 * time)
    let in_s = v(rf_in) * sin(two_pi * 60.25e9 * time)
    meas tran in_ci integ in_c from=1.5n to=5.5n > /dev/null
    meas tran in_si integ in_s from=1.5n to=5.5n > /dev/null
    let in_pk = 2 / 4n * sqrt(in_ci^2 + in_si^2)
    echo "small_rf_in_v = $&in_pk"
    let drop = v(vcc) - (v(ifm_p) + v(ifm_n)) / 2
    meas tran drop_v avg drop from=1.5n to=5.5n > /dev/null
    echo "load_drop_v = $&drop_v"
  end
end
.endc
.end
