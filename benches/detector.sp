detector: lo port at 0.1 V then 0.2 V peak a side, det through the test switch to atest

.include spice/coil.spice

* starting drive; the control section trims both levels at every corner to 0.1 V and 0.2 V peak at lo_p,
* because the mixer's base current makes the port load nonlinear
.param emf_low = 0.55
.param emf_high = 1.40
.param t_step = 60n

* the 20 pF meter settles through the switch with a time constant near 60 ns at tt and several hundred
* ns at slow_cold; each phase runs 150 ns and the remaining lag is printed. reltol is relaxed here to keep
* the run near 8 CPU-minutes
.option reltol=1e-3

* supplies
vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}

* lo port tank as at the lo amplifier output, tuned to gnd on each side as the lo amplifier is
xltank_p lo_p vcc coil l=60p f0=60e9
xltank_n lo_n vcc coil l=60p f0=60e9
ctank_p lo_p 0 60f
ctank_n lo_n 0 60f

* 60 GHz drive from 1 kohm, close to the cascode's current drive, antiphase, stepped up at t_step
* (a whole number of cycles)
vlow_p drv_p step_p sin(0 {emf_low} 60e9 0 0 0)
vstep_p step_p vcc sin(0 {emf_high - emf_low} 60e9 {t_step} 0 0)
rdrv_p drv_p lo_p 1k
vlow_n drv_n step_n sin(0 {emf_low} 60e9 0 0 180)
vstep_n step_n vcc sin(0 {emf_high - emf_low} 60e9 {t_step} 0 180)
rdrv_n drv_n lo_n 1k

xdet lo_p lo_n det vcc 0 ib_det detector
xmix rfm lo_p lo_n ifm_p ifm_n vcc 0 ib_mix mixer

* mixer rf input behind its dc block, if outputs into the if amplifier input capacitors
crf rfm rf_src 1p
rrf rf_src 0 50
cif_p ifm_p 0 1p
cif_n ifm_n 0 1p

xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if 0 bias

* bias outputs of blocks not in this bench, held near one vbe
rib_lna ib_lna 0 8k
rib_trip ib_trip 0 8k
rib_loamp ib_loamp 0 8k
rib_if ib_if 0 8k

* test mode on, tester meter at atest
xswitch det atest vdd_if vdd_if 0 test_switch
rmeter atest 0 1meg
cmeter atest 0 20p

.control
set num_threads=1
save lo_p lo_n det atest

* drive trim: 4 ns runs with the low source alone, two scaling steps for each level
set emf_trim = ( 0.55 1.40 )
set port_target = ( 0.1 0.2 )
foreach level 1 2
  set emf_now = $emf_trim[$level]
  foreach pass 1 2
    alterparam emf_low = $emf_now
    reset
    tran 1p 4n 0 1p
    let two_pi = 2 * 3.141592653589793
    unlet dc_level re_int im_int
    meas tran dc_level avg v(lo_p) from=3n to=4n > /dev/null
    let re = (v(lo_p) - dc_level) * cos(two_pi * 60e9 * time)
    let im = (v(lo_p) - dc_level) * sin(two_pi * 60e9 * time)
    meas tran re_int integ re from=3n to=4n > /dev/null
    meas tran im_int integ im from=3n to=4n > /dev/null
    let port_amp = 2 / 1n * sqrt(re_int^2 + im_int^2)
    let emf_next = $emf_now * $port_target[$level] / port_amp
    set emf_now = "$&emf_next"
  end
  if $level eq 1
    set emf_trimmed_low = $emf_now
  else
    set emf_trimmed_high = $emf_now
  end
end
echo "trimmed drive emf (V): $emf_trimmed_low $emf_trimmed_high"
alterparam emf_low = $emf_trimmed_low
alterparam emf_high = $emf_trimmed_high
reset

tran 1p 120n 0 1p

* lo port amplitude, last 0.5 ns of each phase
let two_pi = 2 * 3.141592653589793
let t_step = 60n
let t_stop = 120n
foreach phase 1 2
  if $phase eq 1
    let t_end = t_step
  else
    let t_end = t_stop
  end
  let t_begin = t_end - 0.5n
  unlet re_int im_int det_int atest_int dc_level
  meas tran dc_level avg v(lo_p) from=$&t_begin to=$&t_end > /dev/null
  let re = (v(lo_p) - dc_level) * cos(two_pi * 60e9 * time)
  let im = (v(lo_p) - dc_level) * sin(two_pi * 60e9 * time)
  meas tran re_int integ re from=$&t_begin to=$&t_end > /dev/null
  meas tran im_int integ im from=$&t_begin to=$&t_end > /dev/null
  let lo_amp_{$phase} = 2 / 0.5n * sqrt(re_int^2 + im_int^2)

  * det and atest averaged over the last 2 ns
  let t_begin = t_end - 2n
  meas tran det_int integ v(det) from=$&t_begin to=$&t_end > /dev/null
  meas tran atest_int integ v(atest) from=$&t_begin to=$&t_end > /dev/null
  let det_{$phase} = det_int / 2n
  let atest_{$phase} = atest_int / 2n
end

let delta = 1000 * (atest_2 - atest_1)
echo "lo port amplitude at low and high drive (V): $&lo_amp_1 $&lo_amp_2"
let lag_1 = 1000 * (det_1 - atest_1)
let lag_2 = 1000 * (det_2 - atest_2)
echo "atest below det at the end of each phase (mV), unsettled meter if large: $&lag_1 $&lag_2"
echo "det_hi_v = $&det_2"
echo "det_lo_v = $&det_1"
echo "atest_hi_v = $&atest_2"
echo "atest_lo_v = $&atest_1"
echo "delta_mv = $&delta"
.endc

.end
