detector: lo port at 0.085 V then 0.17 V peak a side, det through the test switch to atest

.include spice/coil.spice

* drive of the current run; the control section trims it at every corner to 0.085 V and 0.17 V peak
* at lo_p, because the mixer's base current makes the port load nonlinear
.param emf = 0.47

* the 20 pF meter settles through the switch in tens of ns, while det settles in about 1 ns. Each level
* therefore runs on its own with the meter started where it settles: det's level from the trim runs,
* made with the switch open, less the drop of the meter's current across det's output resistance and
* the switch's on-resistance, both taken from operating points. The meter's drift over the run is
* printed.
.param atest_start = 0
.param switch_on = 1
.ic v(atest)={atest_start}
.option reltol=1e-3

* supplies
vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}

* lo port tank as at the lo amplifier output, tuned to gnd on each side as the lo amplifier is
xltank_p lo_p vcc coil l=60p f0=60e9
xltank_n lo_n vcc coil l=60p f0=60e9
ctank_p lo_p 0 60f
ctank_n lo_n 0 60f

* 60 GHz drive from 1 kohm, close to the cascode's current drive, antiphase
vdrv_p drv_p vcc sin(0 {emf} 60e9 0 0 0)
rdrv_p drv_p lo_p 1k
vdrv_n drv_n vcc sin(0 {emf} 60e9 0 0 180)
rdrv_n drv_n lo_n 1k

xdet lo_p lo_n det sense vcc 0 ib_det detector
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
ven det_en 0 {vdd_if * switch_on}
xswitch det atest det_en vdd_if 0 test_switch
rmeter atest 0 1meg
cmeter atest 0 20p

.control
set num_threads=1
save lo_p lo_n det atest det_en

* on-resistance of the switch and output resistance of det from the meter's current at the operating
* point, det at its level without lo, then det with the switch open
op
let meter_current = v(atest) / 1meg
let r_switch = (v(det) - v(atest)) / meter_current
set r_switch = "$&r_switch"
set det_loaded = "$&v(det)"
set meter_current = "$&meter_current"
set enable_level = "$&v(det_en)"
alter ven dc = 0
op
let r_det = (v(det) - $det_loaded) / $meter_current
set r_det = "$&r_det"
alter ven dc = $enable_level
echo "switch on-resistance and det output resistance at the operating point (ohm): $r_switch $r_det"

* each level: two 4 ns trim runs with the switch open that scale the drive to the port target, then a
* 6 ns run with the switch closed and the meter started at its settled level, det and atest averaged
* over the last 2 ns
set emf_trim = ( 0.47 1.12 )
set port_target = ( 0.085 0.17 )
foreach level 1 2
  set emf_now = $emf_trim[$level]
  foreach pass 1 2
    alterparam emf = $emf_now
    alterparam switch_on = 0
    reset
    tran 1p 4n 0 1p
    let two_pi = 2 * 3.141592653589793
    meas tran dc_level avg v(lo_p) from=3n to=4n > /dev/null
    let re = (v(lo_p) - dc_level) * cos(two_pi * 60e9 * time)
    let im = (v(lo_p) - dc_level) * sin(two_pi * 60e9 * time)
    meas tran re_int integ re from=3n to=4n > /dev/null
    meas tran im_int integ im from=3n to=4n > /dev/null
    meas tran det_trim avg v(det) from=3n to=4n > /dev/null
    let port_amp = 2 / 1n * sqrt(re_int^2 + im_int^2)
    let emf_next = $emf_now * $port_target[$level] / port_amp
    set emf_now = "$&emf_next"
    set det_trim = "$&det_trim"
  end

  let start = $det_trim * 1meg / (1meg + $r_switch + $r_det)
  set start_text = "$&start"
  alterparam emf = $emf_now
  alterparam switch_on = 1
  alterparam atest_start = $start_text
  reset
  tran 1p 6n 0 1p

  * lo port amplitude over the last 0.5 ns, det and atest over the last 2 ns
  let two_pi = 2 * 3.141592653589793
  meas tran dc_level avg v(lo_p) from=5.5n to=6n > /dev/null
  let re = (v(lo_p) - dc_level) * cos(two_pi * 60e9 * time)
  let im = (v(lo_p) - dc_level) * sin(two_pi * 60e9 * time)
  meas tran re_int integ re from=5.5n to=6n > /dev/null
  meas tran im_int integ im from=5.5n to=6n > /dev/null
  meas tran det_avg avg v(det) from=4n to=6n > /dev/null
  meas tran atest_avg avg v(atest) from=4n to=6n > /dev/null
  meas tran atest_first avg v(atest) from=0n to=2n > /dev/null
  let lo_amp = 2 / 0.5n * sqrt(re_int^2 + im_int^2)
  let drift = 1000 * (atest_avg - atest_first)
  set lo_amp_{$level} = "$&lo_amp"
  set det_{$level} = "$&det_avg"
  set atest_{$level} = "$&atest_avg"
  set drift_{$level} = "$&drift"
  echo "drive emf at level $level (V): $emf_now, meter started at $start_text V"
end

let delta = 1000 * ($atest_2 - $atest_1)
let lag_1 = 1000 * ($det_1 - $atest_1)
let lag_2 = 1000 * ($det_2 - $atest_2)
echo "lo port amplitude at low and high drive (V): $lo_amp_1 $lo_amp_2"
echo "atest below det at each level (mV): $&lag_1 $&lag_2"
echo "meter drift over the run at each level (mV), a start away from the settled level if large: $drift_1 $drift_2"
echo "det_hi_v = $det_2"
echo "det_lo_v = $det_1"
echo "atest_hi_v = $atest_2"
echo "atest_lo_v = $atest_1"
echo "delta_mv = $&delta"
.endc

.end
