ifamp recovery from a strong echo and from a vcc step during operation
.option method=gear

* vdd_if ramps in 1 us, vcc_ok follows vdd_if
* vcc steps by 5% at 300 us, down from the upper half of its range and up from the lower half
.param vcc_step = {vdd > 1.8 ? -0.09 : 0.09}
vdd vdd_if 0 pwl(0 0 1u {vdd_if})
vcc vcc 0 pwl(0 {vdd} 300u {vdd} 300.1u {vdd + vcc_step})
rok okdrv vcc_ok 1k
vok okdrv 0 pwl(0 0 1u {vdd_if})

* bias cell, other outputs into 0.85 V
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85

* mixer output, 60 ohm a side from vcc less 0.1 V
* echo: 0.5 V a side in opposite senses from 100 us to 110 us, 10 ns edges
emix mix 0 vcc 0 1
vdrop mix mixdc 0.1
vep mixdc sp pwl(0 0 100u 0 100.01u 0.5 110u 0.5 110.01u 0)
ven mixdc sn pwl(0 0 100u 0 100.01u -0.5 110u -0.5 110.01u 0)
rmp sp ifm_p 60
rmn sn ifm_n 60

xamp ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if 0 ibias ifamp

xsw tone tone_in 0 vdd_if 0 test_switch
rtone tone 0 50

rload if_p if_n 10k
cloadp if_p 0 2p
cloadn if_n 0 2p

.control
set num_threads=1
save if_p if_n vdd_if xamp.gp xamp.gn

tran 10n 400u 0 20n

* error: larger of the output CM offset from vdd_if / 2 and the differential output,
* 50 us after the echo ends and 50 us after the vcc step
meas tran vp1 find v(if_p) at=160u
meas tran vn1 find v(if_n) at=160u
meas tran vs1 find v(vdd_if) at=160u
meas tran vp2 find v(if_p) at=350u
meas tran vn2 find v(if_n) at=350u
meas tran vs2 find v(vdd_if) at=350u
meas tran gate_min min v(xamp.gp) from=100u to=400u
let echo_cm = 1000 * ((vp1 + vn1) / 2 - vs1 / 2)
let echo_dm = 1000 * (vp1 - vn1)
let vcc_cm = 1000 * ((vp2 + vn2) / 2 - vs2 / 2)
let vcc_dm = 1000 * (vp2 - vn2)
let echo_error = max(abs(echo_cm), abs(echo_dm))
let vcc_error = max(abs(vcc_cm), abs(vcc_dm))
let error = max(echo_error, vcc_error)
echo "echo_cm_mv = $&echo_cm"
echo "echo_diff_mv = $&echo_dm"
echo "vcc_cm_mv = $&vcc_cm"
echo "vcc_diff_mv = $&vcc_dm"
echo "gate_min_v = $&gate_min"
echo "error_mv = $&error"
.endc
.end
