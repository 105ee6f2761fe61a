ifamp drift of the input common mode over 20 ms idle after power-up
.option method=gear

* vcc up, vdd_if ramps in 1 us, vcc_ok follows vdd_if
vdd vdd_if 0 pwl(0 0 1u {vdd_if})
vcc vcc 0 {vdd}
rok okdrv vcc_ok 1k
vok okdrv 0 pwl(0 0 1u {vdd_if})

* bias cell, other outputs into 0.85 V
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85

* quiet mixer output, 60 ohm a side from vcc less 0.1 V
* a 2 MHz small signal starts after the idle time
emix mix 0 vcc 0 1
vdrop mix mixdc 0.1
vsp mixdc sp dc 0 sin(0 4m 2e6 20m 0 0)
vsn mixdc sn dc 0 sin(0 4m 2e6 20m 0 180)
rmp sp ifm_p 60
rmn sn ifm_n 60

xamp ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if 0 ibias ifamp

xsw tone tone_in 0 vdd_if 0 test_switch
rtone tone 0 50

rload if_p if_n 10k
cloadp if_p 0 2p
cloadn if_n 0 2p

* step pacing: edges every 0.5 us through the precharge, every 25 ns through the 2 MHz window
* The idle time in between has no signal and runs at the coarse maximum step.
vpace1 pace1 0 pulse(0 1 0 10n 10n 0.49u 1u 80)
rpace1 pace1 0 1k
vpace2 pace2 0 pulse(0 1 20m 1n 1n 24n 50n)
rpace2 pace2 0 1k

.control
set num_threads=1
save if_p if_n ifm_p ifm_n vdd_if xamp.gp xamp.gn

tran 10n 20.003m 0 20u

* error: larger of the output CM offset from vdd_if / 2 and the differential output
meas tran vp find v(if_p) at=20m
meas tran vn find v(if_n) at=20m
meas tran vs find v(vdd_if) at=20m
meas tran vgp find v(xamp.gp) at=20m
meas tran vgn find v(xamp.gn) at=20m
let err = 1000 * max(abs((vp + vn) / 2 - vs / 2), abs(vp - vn))
let cm = 1000 * ((vp + vn) / 2 - vs / 2)
let dm = 1000 * (vp - vn)
let gcm = (vgp + vgn) / 2
echo "error_mv = $&err"
echo "cm_error_mv = $&cm"
echo "diff_mv = $&dm"
echo "gate_cm_v = $&gcm"

* gain at 2 MHz over four whole cycles after one cycle of settling
let vo = v(if_p) - v(if_n)
let vi = v(ifm_p) - v(ifm_n)
let w1 = 2 * pi * 2e6
let oc = vo * cos(w1 * time)
let os = vo * sin(w1 * time)
let ic = vi * cos(w1 * time)
let is = vi * sin(w1 * time)
meas tran toc integ oc from=20.001m to=20.003m
meas tran tos integ os from=20.001m to=20.003m
meas tran tic integ ic from=20.001m to=20.003m
meas tran tis integ is from=20.001m to=20.003m
let gain = 20 * log10(sqrt(toc^2 + tos^2) / sqrt(tic^2 + tis^2))
echo "gain_2mhz_db = $&gain"
.endc
.end
