ifamp third harmonic at 2 MHz and gain
.option method=gear

* 10 Tohm from every node to ground lets the operating point converge at slow_cold, where the
* pseudo-resistor midpoints are otherwise floating. It is far above every impedance in the loop.
.option rshunt=1e13

* supplies and bias
* both supplies ramp up in 1 us, so the run starts with the power-on precharge
vdd vdd_if 0 pwl(0 0 1u {vdd_if})
vcc vcc 0 pwl(0 0 1u {vdd})
* bias cell, other outputs into 0.85 V
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85
rok vdd_if vcc_ok 1k

* mixer output: 60 ohm a side from vcc less 0.1 V
vmix mix 0 pwl(0 0 1u {vdd-0.1})
vsp sp mix dc 0 sin(0 43m 2e6 12u 0 0)
vsn sn mix dc 0 sin(0 43m 2e6 12u 0 180)
rmp sp ifm_p 60
rmn sn ifm_n 60

xamp ifm_p ifm_n tone_in if_p if_n vcc_ok vdd_if 0 ibias ifamp

* tone switch off
xsw tone tone_in 0 vdd_if 0 test_switch
rtone tone 0 50

* load
rload if_p if_n 10k
cloadp if_p 0 2p
cloadn if_n 0 2p

.control
set num_threads=1

save if_p if_n ifm_p ifm_n

* 2 MHz at 0.8 Vpp differential output, DFT over ten whole cycles after the precharge
tran 1n 20u 14u 1n
let vo = v(if_p) - v(if_n)
let vi = v(ifm_p) - v(ifm_n)
let w1 = 2 * pi * 2e6
let oc1 = vo * cos(w1 * time)
let os1 = vo * sin(w1 * time)
let oc3 = vo * cos(3 * w1 * time)
let os3 = vo * sin(3 * w1 * time)
let ic1 = vi * cos(w1 * time)
let is1 = vi * sin(w1 * time)
meas tran ioc1 integ oc1 from=15u to=20u
meas tran ios1 integ os1 from=15u to=20u
meas tran ioc3 integ oc3 from=15u to=20u
meas tran ios3 integ os3 from=15u to=20u
meas tran iic1 integ ic1 from=15u to=20u
meas tran iis1 integ is1 from=15u to=20u
meas tran vomax max vo from=15u to=20u
meas tran vomin min vo from=15u to=20u
let out1 = sqrt(ioc1^2 + ios1^2)
let out3 = sqrt(ioc3^2 + ios3^2)
let in1 = sqrt(iic1^2 + iis1^2)
let hd3 = 20 * log10(out3 / out1)
let gain = 20 * log10(out1 / in1)
let vpp = vomax - vomin
echo "hd3_dbc = $&hd3"
echo "gain_db = $&gain"
echo "out_vpp = $&vpp"

* 20 MHz at small signal, twenty whole cycles
alter @vsp[sin] = [ 0 4m 20e6 12u 0 0 ]
alter @vsn[sin] = [ 0 4m 20e6 12u 0 180 ]
tran 0.5n 16u 14u 0.5n
let vo = v(if_p) - v(if_n)
let vi = v(ifm_p) - v(ifm_n)
let w20 = 2 * pi * 20e6
let oc = vo * cos(w20 * time)
let os = vo * sin(w20 * time)
let ic = vi * cos(w20 * time)
let is = vi * sin(w20 * time)
meas tran toc integ oc from=15u to=16u
meas tran tos integ os from=15u to=16u
meas tran tic integ ic from=15u to=16u
meas tran tis integ is from=15u to=16u
let gain20 = 20 * log10(sqrt(toc^2 + tos^2) / sqrt(tic^2 + tis^2))
echo "gain20_db = $&gain20"
.endc
.end
