detector block run for the model: det at half the corner's lo level, then at the level, then loaded

vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if 0 bias
rib_lna ib_lna 0 8k
rib_trip ib_trip 0 8k
rib_loamp ib_loamp 0 8k
rib_mix ib_mix 0 8k
rib_if ib_if 0 8k

* lo port forced: half the level, stepped to the whole level at 4 ns (240 whole cycles). det settles
* with a time constant near 0.3 ns, and the figures hold to 0.01 mV against 10 ns phases
vlop step_p 0 dc {vdd + lo_dc} sin({vdd + lo_dc} {lo_level / 2} 60e9 0 0 0)
vlon step_n 0 dc {vdd + lo_dc} sin({vdd + lo_dc} {lo_level / 2} 60e9 0 0 180)
vstepp lo_p step_p dc 0 sin(0 {lo_level / 2} 60e9 4n 0 0)
vstepn lo_n step_n dc 0 sin(0 {lo_level / 2} 60e9 4n 0 180)

xdet lo_p lo_n det sense vcc 0 ib_det detector
xwire_det det 0 cparasitic C=15f

* 10 uA drawn from det after 8 ns, for its output resistance
iload det 0 dc 0 pwl(0 0 8n 0 8.1n 10u)

.control
set num_threads=1
save det lo_p lo_n
tran 0.5p 10n 0 0.5p
meas tran det_low avg v(det) from=3.5n to=4n
meas tran det_high avg v(det) from=7.5n to=8n
meas tran det_loaded avg v(det) from=9.5n to=10n
let mark = det_low + (det_high - det_low) * (1 - exp(-1))
meas tran t_mark when v(det)=$&mark rise=1 from=4n
let tau = t_mark - 4n
let r_out = (det_high - det_loaded) / 10u
echo "det_low_v = $&det_low"
echo "det_high_v = $&det_high"
echo "det_tau_s = $&tau"
echo "det_r_out = $&r_out"
.endc
.end
