ifamp tester tone through the test switch
.option method=gear

vdd vdd_if 0 pwl(0 0 1u {vdd_if})
vcc vcc 0 pwl(0 0 1u {vdd})
rok vdd_if vcc_ok 1k

xbias ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85

* quiet mixer output
emix mix 0 vcc 0 1
vdrop mix mixdc 0.1
rmp mixdc ifm_p 60
rmn mixdc ifm_n 60

* tester tone, 1 MHz and 20 mV peak at 0 V DC from 50 ohm, switch enabled from vdd_if
vtone tsrc 0 dc 0 sin(0 20m 1e6 12u 0 0)
rtone tsrc tone 50
ren vdd_if en 1k
xsw tone tone_in en vdd_if 0 test_switch

xamp ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if 0 ibias ifamp

rload if_p if_n 10k
cloadp if_p 0 2p
cloadn if_n 0 2p

.control
set num_threads=1
save if_p if_n

* gain from the tone EMF to the differential output, design value 0 dB (tone cap equal to Cf)
tran 2n 20u 14u 2n
let vo = v(if_p) - v(if_n)
let w1 = 2 * pi * 1e6
let oc = vo * cos(w1 * time)
let os = vo * sin(w1 * time)
meas tran toc integ oc from=15u to=20u
meas tran tos integ os from=15u to=20u
let amp = 2 / 5u * sqrt(toc^2 + tos^2)
let tg = 20 * log10(amp / 20m)
echo "tone_gain_db = $&tg"
.endc
.end
