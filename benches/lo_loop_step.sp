lo loop step: the lo level loop at 20 GHz after a step of its reference

.param lo_hz = 20e9 lo_emf = 0.6325
.include benches/lochain_setup.inc

* 10 uA into the reference divider at 16 ns lifts the reference by about 10 mV, which asks the loop
* for about 20 mV more lo at the mixer. The loop settles from its start near tt before the step
istep 0 xloop.ref pulse(0 10u 16n 50p 50p 1 2)
.ic v(xloop.int)=0.5 v(xloop.o1)=0.7 v(xloop.zero)=0.7

.control
set num_threads=1
save sense xloop.ref
tran 0.5p 40n 0 0.5p

* the sense tap follows the lo level
meas tran sense_before avg v(sense) from=14n to=16n > /dev/null
meas tran ref_before avg v(xloop.ref) from=14n to=16n > /dev/null
meas tran sense_after avg v(sense) from=37n to=40n > /dev/null
meas tran ref_after avg v(xloop.ref) from=37n to=40n > /dev/null
meas tran sense_peak max v(sense) from=16n to=40n > /dev/null
let step_mv = 1000 * (sense_after - sense_before)
let overshoot = 100 * (sense_peak - sense_after) / (sense_after - sense_before)

* settling: last time after the step at which sense is off its final level by more than 10% of the step
let late = time ge 16n
let off = abs(v(sense) - sense_after) gt 0.1 * (sense_after - sense_before)
let settle = 1e9 * (vecmax(time * late * off) - 16n)
let tracking = 1000 * ((sense_after - ref_after) - (sense_before - ref_before))

echo "reference step at sense (mV): $&step_mv, error change $&tracking"
echo "step_overshoot_pct = $&overshoot"
echo "step_settle_ns = $&settle"
.endc

.end
