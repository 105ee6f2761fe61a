lo chain screen: vcc current with the 20 GHz applied and removed, the level loop holding the LO

.include spice/coil.spice
.include spice/lo_chain.spice

* With the loop closed the detector shows the loop's reference, so the chain's strength shows in the
* control current that the loop adds to the lo amplifier's bias. A tester reads it as the fall of the
* vcc current when the 20 GHz is applied: without it the loop drives its control to the top.

* supplies
vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}

* lo, 0 dBm a side from 50 ohm, antiphase; lo_on scales it to nothing for the run without it
.param lo_on = 1
vlo_p src_p 0 sin(0 {0.6325 * lo_on} 20e9 0 0 0)
vlo_n src_n 0 sin(0 {0.6325 * lo_on} 20e9 0 0 180)
rsrc_p src_p lo_in_p 50
rsrc_n src_n lo_in_n 50

xchain lo_in_p lo_in_n lo_p lo_n vcc gnd ib_trip loamp_ctl lo_chain
xloop sense ib_loamp loamp_ctl vcc vdd_if gnd lo_loop

* loads on the lo port, as in the channel
xwire_lo_p lo_p gnd cparasitic C=10f
xwire_lo_n lo_n gnd cparasitic C=10f
xmix rfm lo_p lo_n ifm_p ifm_n vcc gnd ib_mix mixer
xdet lo_p lo_n det sense vcc gnd ib_det detector
crf rfm rf_src 1p
rrf rf_src 0 50
cif_p ifm_p 0 1p
cif_n ifm_n 0 1p

xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if gnd bias
rib_lna ib_lna 0 8k
rib_if ib_if 0 8k

* the integrator has no dc state with the lo on, so the operating point holds it near its level at tt
.ic v(xloop.int)=0.5 v(xloop.o1)=0.7 v(xloop.zero)=0.7

.control
set num_threads=1
save lo_p det xloop.int vcc#branch

* lo on: the loop pulls in within about 12 ns; current over the last nanosecond, 20 lo cycles
tran 0.5p 24n 0 0.5p
let two_pi = 2 * 3.141592653589793
meas tran on_current avg vcc#branch from=23n to=24n > /dev/null
meas tran on_control avg v(xloop.int) from=23n to=24n > /dev/null
meas tran dc_level avg v(lo_p) from=23n to=24n > /dev/null
let re = (v(lo_p) - dc_level) * cos(two_pi * 60e9 * time)
let im = (v(lo_p) - dc_level) * sin(two_pi * 60e9 * time)
meas tran re_int integ re from=23n to=24n > /dev/null
meas tran im_int integ im from=23n to=24n > /dev/null
let lo_amp = 2 / 1n * sqrt(re_int^2 + im_int^2)
set on_current = "$&on_current"
set on_control = "$&on_control"
set lo_amp = "$&lo_amp"

* lo off: no 60 GHz content, so long steps; the loop runs to the top of its range
alterparam lo_on = 0
reset
tran 1n 2u 0 10n
meas tran off_current avg vcc#branch from=1.9u to=2u > /dev/null
meas tran off_control avg v(xloop.int) from=1.9u to=2u > /dev/null

let step_ma = 1000 * ($on_current - off_current)
echo "lo at the mixer with the 20 GHz applied (V peak): $lo_amp"
echo "loop control at int with and without the 20 GHz (V): $on_control $&off_control"
echo "on_control_v = $on_control"
echo "lo_amp_v = $lo_amp"
echo "supply_fall_ma = $&step_ma"
.endc
.end
