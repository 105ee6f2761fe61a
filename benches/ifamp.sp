ifamp third harmonic at 2 MHz and gain
.option method=gear

* 10 Tohm from every node to ground lets the operating point converge at slow_cold, where the
* pseudo-resistor midpoints are otherwise floating. It is far above every impedance in the loop.
.option rshunt=1e13

* supplies and bias, the amplifier in operation with vcc_ok high
vdd vdd_if 0 {vdd_if}
vcc vcc 0 {vdd}
* bias cell, other outputs into 0.85 V
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85
rok vdd_if vcc_ok 1k

* mixer output: 60 ohm a side from vcc less 0.1 V
vmix mix 0 {vdd-0.1}
vsp sp mix dc 0 sin(0 43m 2e6 2u 0 0)
vsn sn mix dc 0 sin(0 43m 2e6 2u 0 180)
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

* gate level where the amplifier settles. A 1 GH choke holds the gates' common mode at the servo's
* tap plus an offset, through a copy of it and equal currents into both gates, so that the difference
* stays with the pseudo-resistors; the control section searches the offset at which the choke carries
* nothing, which is the amplifier's own settled state, as in the ifamp_loop bench
erefl refl_copy 0 xamp.xnet.refl 0 1
vhold refl_copy hold_mid dc 0
egate gate_cm 0 value={(v(xamp.gp) + v(xamp.gn)) / 2}
lhold hold_mid gate_cm 1g
fholdp 0 xamp.gp vhold 0.5
fholdn 0 xamp.gn vhold 0.5
.nodeset v(xamp.xnet.pr1)=0.6 v(xamp.xnet.pr2)=0.6

.control
set num_threads=1

save if_p if_n ifm_p ifm_n xamp.gp xamp.gn vhold#branch

* settled gate level: secant steps on the offset, each at most 50 mV, until the choke's current
* crosses zero
op
set offset_last = 0
set current_last = "$&i(vhold)"
set offset_now = -0.02
foreach step 1 2 3 4 5 6 7 8 9 10
  let change = abs($offset_now - $offset_last)
  if change < 1e-6
    break
  end
  alter @vhold[dc] = $offset_now
  op
  let current_now = i(vhold)
  let slope = (current_now - $current_last) / ($offset_now - $offset_last)
  let move = -current_now / slope
  if move > 0.05
    let move = 0.05
  end
  if move < -0.05
    let move = -0.05
  end
  let offset_next = $offset_now + move
  set offset_last = $offset_now
  set current_last = "$&current_now"
  set offset_now = "$&offset_next"
end
alter @vhold[dc] = $offset_now
op
let gate_cm = (v(xamp.gp) + v(xamp.gn)) / 2
let hold_pa = 1e12 * i(vhold)
echo "gate_cm_v = $&gate_cm"
echo "hold_current_pa = $&hold_pa"

* the choke drops to 100 H for the transients, as in the model's block run of the amplifier: at
* 1 GH its branch at the first time steps stands past double precision. 100 H is still open at 2 MHz
* next to the gate impedance, and it carries only common mode.
alter lhold = 100

* 2 MHz at 0.8 Vpp differential output from the settled state, DFT over ten whole cycles
tran 1n 10u 4u 1n
let vo = v(if_p) - v(if_n)
let vi = v(ifm_p) - v(ifm_n)
let w1 = 2 * pi * 2e6
let oc1 = vo * cos(w1 * time)
let os1 = vo * sin(w1 * time)
let oc3 = vo * cos(3 * w1 * time)
let os3 = vo * sin(3 * w1 * time)
let ic1 = vi * cos(w1 * time)
let is1 = vi * sin(w1 * time)
meas tran ioc1 integ oc1 from=5u to=10u
meas tran ios1 integ os1 from=5u to=10u
meas tran ioc3 integ oc3 from=5u to=10u
meas tran ios3 integ os3 from=5u to=10u
meas tran iic1 integ ic1 from=5u to=10u
meas tran iis1 integ is1 from=5u to=10u
meas tran vomax max vo from=5u to=10u
meas tran vomin min vo from=5u to=10u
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
alter @vsp[sin] = [ 0 4m 20e6 2u 0 0 ]
alter @vsn[sin] = [ 0 4m 20e6 2u 0 180 ]
tran 0.5n 6u 4u 0.5n
let vo = v(if_p) - v(if_n)
let vi = v(ifm_p) - v(ifm_n)
let w20 = 2 * pi * 20e6
let oc = vo * cos(w20 * time)
let os = vo * sin(w20 * time)
let ic = vi * cos(w20 * time)
let is = vi * sin(w20 * time)
meas tran toc integ oc from=5u to=6u
meas tran tos integ os from=5u to=6u
meas tran tic integ ic from=5u to=6u
meas tran tis integ is from=5u to=6u
let gain20 = 20 * log10(sqrt(toc^2 + tos^2) / sqrt(tic^2 + tis^2))
echo "gain20_db = $&gain20"
.endc
.end
