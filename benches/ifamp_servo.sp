ifamp gate common-mode servo after a leakage step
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

* extra leakage of 100 pA out of each gate once the servo has settled from power-up
ilkp xamp.gp 0 pwl(0 0 30m 0 30.01m 100p)
ilkn xamp.gn 0 pwl(0 0 30m 0 30.01m 100p)

* step pacing: edges every 0.5 us through the precharge
vpace pace 0 pulse(0 1 0 10n 10n 0.49u 1u 80)
rpace pace 0 1k

.control
set num_threads=1
save xamp.gp xamp.gn

* the same run with and without the step; their difference is the response to the step alone,
* free of any drift left from power-up
tran 20u 45m 0 20u
linearize v(xamp.gp) v(xamp.gn)
let stepped = (v(xamp.gp) + v(xamp.gn)) / 2
alter @ilkp[pwl] = [ 0 0 45m 0 ]
alter @ilkn[pwl] = [ 0 0 45m 0 ]
tran 20u 45m 0 20u
linearize v(xamp.gp) v(xamp.gn)
let fall = 1000 * ((v(xamp.gp) + v(xamp.gn)) / 2 - tran2.stepped)

* final fall, peak and settling to within 5% of the final fall
meas tran final avg fall from=44m to=45m
meas tran peak max fall from=30m to=45m
let overshoot = 100 * (peak - final) / final
let settle = 0
let k = 0
while k < length(fall)
  let t = time[k]
  let error = abs(fall[k] - final)
  if t > 30m
    if error > 0.05 * abs(final)
      let settle = 1000 * (t - 30m)
    end
  end
  let k = k + 1
end
echo "gate_fall_mv = $&final"
echo "overshoot_pct = $&overshoot"
echo "settle_ms = $&settle"
.endc
.end
