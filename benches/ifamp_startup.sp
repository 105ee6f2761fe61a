ifamp start-up after a supply ramp
.option method=gear

* run 1: vcc up, vdd_if ramps in 1 us, vcc_ok follows vdd_if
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
save if_p if_n vdd_if vcc vdd#branch

* error: larger of the output CM offset from vdd_if / 2 and the differential output
tran 10n 51u 0 20n
meas tran vp find v(if_p) at=51u
meas tran vn find v(if_n) at=51u
meas tran vs find v(vdd_if) at=51u
meas tran vccdc find v(vcc) at=51u
let err = 1000 * max(abs((vp + vn) / 2 - vs / 2), abs(vp - vn))
echo "error_mv = $&err"
let cm1 = 1000 * ((vp + vn) / 2 - vs / 2)
let dm1 = 1000 * (vp - vn)
echo "cm_error_mv = $&cm1"
echo "diff_mv = $&dm1"
meas tran idd avg vdd#branch from=45u to=51u
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"

* run 2: vdd_if up first, vcc ramps last in 1 us, then vcc_ok
* parameters do not reach the control section, so the levels come from run 1
alter @vcc[pwl] = [ 0 0 5u 0 6u $&vccdc ]
alter @vok[pwl] = [ 0 0 7u 0 7.01u $&vs ]
tran 10n 57u 0 20n
meas tran vp2 find v(if_p) at=57u
meas tran vn2 find v(if_n) at=57u
meas tran vs2 find v(vdd_if) at=57u
let err2 = 1000 * max(abs((vp2 + vn2) / 2 - vs2 / 2), abs(vp2 - vn2))
echo "error_vcc_last_mv = $&err2"
.endc
.end
