ifamp start-up with vcc ramped over 1 ms
.option method=gear

* vdd_if up first, vcc ramps from 10 us to 1.01 ms, vcc_ok once vcc is within 5 %
vdd vdd_if 0 pwl(0 0 1u {vdd_if})
vcc vcc 0 pwl(0 0 10u 0 1.01m {vdd})
rok okdrv vcc_ok 1k
vok okdrv 0 pwl(0 0 0.962m 0 0.96201m {vdd_if})

xbias ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85

* quiet mixer output follows vcc
emix mix 0 vcc 0 1
vdrop mix mixdc 0.1
rmp mixdc ifm_p 60
rmn mixdc ifm_n 60

xamp ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if 0 ibias ifamp

xsw tone tone_in 0 vdd_if 0 test_switch
rtone tone 0 50

rload if_p if_n 10k
cloadp if_p 0 2p
cloadn if_n 0 2p

.control
set num_threads=1
save if_p if_n vdd_if

* steps of at most 0.2 us through the slow ramp. At 1 us the run stopped at slow_cold with a step
* too small in the bias cell's HBT, 3 us after vcc_ok, with every waveform smooth.
tran 100n 1.013m 0 0.2u
meas tran vp find v(if_p) at=1.012m
meas tran vn find v(if_n) at=1.012m
meas tran vs find v(vdd_if) at=1.012m
let err = 1000 * max(abs((vp + vn) / 2 - vs / 2), abs(vp - vn))
echo "error_mv = $&err"
.endc
.end
