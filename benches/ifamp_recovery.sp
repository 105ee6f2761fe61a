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
* The echo is the mixer's largest output step, its whole tail current switched into one load:
* 0.15 V a side in opposite senses from 100 us to 110 us, 10 ns edges.
* a 2 MHz pilot of 5 mV a side runs throughout
emix mix 0 vcc 0 1
vdrop mix mixdc 0.1
vep mixdc ep pwl(0 0 100u 0 100.01u 0.15 110u 0.15 110.01u 0)
ven mixdc en pwl(0 0 100u 0 100.01u -0.15 110u -0.15 110.01u 0)
vpp ep sp dc 0 sin(0 5m 2e6 0 0 0)
vpn en sn dc 0 sin(0 5m 2e6 0 0 180)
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
save if_p if_n ifm_p ifm_n vdd_if xamp.gp xamp.gn

tran 10n 360u 0 10n

let vo = v(if_p) - v(if_n)
let vi = v(ifm_p) - v(ifm_n)
let cm = 1000 * ((v(if_p) + v(if_n)) / 2 - v(vdd_if) / 2)
let w1 = 2 * pi * 2e6
let oc = vo * cos(w1 * time)
let os = vo * sin(w1 * time)
let ic = vi * cos(w1 * time)
let is = vi * sin(w1 * time)

* pilot gain, output common mode and differential output over ten whole cycles:
* before the events, 50 us after the echo ends and 50 us after the vcc step
* The differential output is also taken 180 us after the echo, before the vcc step, because it
* decays with the input high-pass time constant.
meas tran toc0 integ oc from=90u to=95u
meas tran tos0 integ os from=90u to=95u
meas tran tic0 integ ic from=90u to=95u
meas tran tis0 integ is from=90u to=95u
meas tran toc1 integ oc from=160u to=165u
meas tran tos1 integ os from=160u to=165u
meas tran tic1 integ ic from=160u to=165u
meas tran tis1 integ is from=160u to=165u
meas tran toc2 integ oc from=350u to=355u
meas tran tos2 integ os from=350u to=355u
meas tran tic2 integ ic from=350u to=355u
meas tran tis2 integ is from=350u to=355u
meas tran cm0 avg cm from=90u to=95u
meas tran cm1 avg cm from=160u to=165u
meas tran cm2 avg cm from=350u to=355u
meas tran dm0 avg vo from=90u to=95u
meas tran dm1 avg vo from=160u to=165u
meas tran dm2 avg vo from=350u to=355u
meas tran dm3 avg vo from=290u to=295u
meas tran gate_min min v(xamp.gp) from=100u to=360u

let gain0 = 20 * log10(sqrt(toc0^2 + tos0^2) / sqrt(tic0^2 + tis0^2))
let gain1 = 20 * log10(sqrt(toc1^2 + tos1^2) / sqrt(tic1^2 + tis1^2))
let gain2 = 20 * log10(sqrt(toc2^2 + tos2^2) / sqrt(tic2^2 + tis2^2))
let echo_shift = gain1 - gain0
let vcc_shift = gain2 - gain0
let gain_shift = echo_shift
if abs(vcc_shift) > abs(echo_shift)
  let gain_shift = vcc_shift
end
let cm_error = max(abs(cm1), abs(cm2))
let echo_diff = 1000 * dm1
let vcc_diff = 1000 * dm2
let diff_before = 1000 * dm0
let late_diff = 1000 * dm3
echo "gain_before_db = $&gain0"
echo "echo_gain_shift_db = $&echo_shift"
echo "vcc_gain_shift_db = $&vcc_shift"
echo "gain_shift_db = $&gain_shift"
echo "cm_before_mv = $&cm0"
echo "echo_cm_mv = $&cm1"
echo "vcc_cm_mv = $&cm2"
echo "cm_error_mv = $&cm_error"
echo "diff_before_mv = $&diff_before"
echo "echo_diff_mv = $&echo_diff"
echo "vcc_diff_mv = $&vcc_diff"
echo "echo_diff_late_mv = $&late_diff"
echo "gate_min_v = $&gate_min"
.endc
.end
