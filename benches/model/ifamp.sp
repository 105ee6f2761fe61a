if amplifier block run for the model: closed-loop response, input and tone admittance, output drive
.option method=gear

* 10 Tohm from every node to ground lets the operating point converge at slow_cold, where the
* pseudo-resistor midpoints are otherwise floating
.option rshunt=1e13

vdd vdd_if 0 {vdd_if}
vcc vcc 0 {vdd}
xbiascell ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85

* mixer outputs at their level and resistance from the mixer block run. Ideal sources without it
* leave the loop unstable in the transient.
vinp step1_p 0 dc {vdd - mix_drop} ac 0.5 sin({vdd - mix_drop} 0 20e6 0 0 0)
vinn step1_n 0 dc {vdd - mix_drop} ac 0.5 180 sin({vdd - mix_drop} 0 20e6 0 0 180)
vstep2p step2_p step1_p dc 0 sin(0 0 20e6 250n 0 0)
vstep2n step2_n step1_n dc 0 sin(0 0 20e6 250n 0 180)
vstep3p src_p step2_p dc 0 sin(0 0 20e6 500n 0 0)
vstep3n src_n step2_n dc 0 sin(0 0 20e6 500n 0 180)
rinp src_p ifm_p {mix_r}
rinn src_n ifm_n {mix_r}

* the amplifier's own cells with the loop closed, precharge and output short released
xnet ifm_p ifm_n tone_in gp gn if_p if_n ref 0 vdd_if 0 vdd_if ibias vdd_if 0 ifamp_fb
xota gp gn ref 0 vdd_if ibias cm if_p if_n cm vdd_if 0 ota
xwire_tone tone_in 0 cparasitic C=15f
vtone tone_in 0 dc 0 ac 0
iout_p 0 if_p dc 0 ac 0
iout_n 0 if_n dc 0 ac 0

* load of the product
rload if_p if_n 10k
cloadp if_p 0 2p
cloadn if_n 0 2p

* the pseudo-resistors cannot fix the gate common mode in an operating point against gate leakage,
* so a 1 GH choke holds it at refl, where the gate servo settles, through a copy of each node and
* an equal current into each gate; the difference stays with the pseudo-resistors, so the output
* starts balanced. Above 1 kHz the choke is open.
erefl refl_copy 0 xnet.refl 0 1
egate gate_cm 0 value={(v(gp) + v(gn)) / 2}
vhold refl_copy hold_mid 0
lhold hold_mid gate_cm 1g
fholdp 0 gp vhold 0.5
fholdn 0 gn vhold 0.5
.nodeset v(xnet.pr1)=0.6 v(xnet.pr2)=0.6

.control
set num_threads=1
op
let cm = (v(if_p) + v(if_n)) / 2
echo "out_cm_v = $&cm"

* differential gain and input admittance, 10 points a decade from 1 Hz, so that the lower corner
* lies well inside the sweep at slow_cold, where the pseudo-resistance is largest
ac dec 10 1 1e10
let h = (v(if_p) - v(if_n)) / (v(ifm_p) - v(ifm_n))
let k = 1
while k <= length(frequency)
  let f = real(frequency[k - 1])
  let hr = real(h[k - 1])
  let hi = imag(h[k - 1])
  echo "ac_f = $&f"
  echo "ac_re = $&hr"
  echo "ac_im = $&hi"
  let k = k + 1
end
ac lin 1 250e6 250e6
let y = -i(vinp) / v(ifm_p)
let c_in = imag(y) / (2 * pi * 250e6)
echo "c_in_f = $&c_in"

* tone input
alter vinp acmag=0
alter vinn acmag=0
alter vtone acmag=1
ac lin 1 1e6 1e6
let g = v(if_p) - v(if_n)
let gr = real(g)
let c_tone = imag(-i(vtone)) / (2 * pi * 1e6)
echo "tone_gain = $&gr"
echo "c_tone_f = $&c_tone"

* output resistance, differential current into the outputs and the load
alter vtone acmag=0
alter iout_p acmag=1
alter iout_n acmag=-1
ac lin 1 1e6 1e6
let z = v(if_p) - v(if_n)
let zr = real(z)
echo "zout_re = $&zr"
alter iout_p acmag=0
alter iout_n acmag=0

* output drive at 20 MHz from linear peaks of 0.8, 1.2 and 1.6 V differential, four cycles after one
alter vinp acmag=0.5
alter vinn acmag=0.5
ac lin 1 20e6 20e6
let g20 = abs((v(if_p) - v(if_n)) / (v(ifm_p) - v(ifm_n)))
echo "gain20 = $&g20"
save if_p if_n ifm_p ifm_n

* the drive steps up every 250 ns, five whole cycles, from one run
let peak_1 = 0.8 / g20 / 2
let peak_2 = 1.2 / g20 / 2
let peak_3 = 1.6 / g20 / 2
let step_2 = peak_2 - peak_1
let step_3 = peak_3 - peak_2
alter @vinp[sin] = [ {{source_dc}} $&peak_1 20e6 0 0 0 ]
alter @vinn[sin] = [ {{source_dc}} $&peak_1 20e6 0 0 180 ]
alter @vstep2p[sin] = [ 0 $&step_2 20e6 250n 0 0 ]
alter @vstep2n[sin] = [ 0 $&step_2 20e6 250n 0 180 ]
alter @vstep3p[sin] = [ 0 $&step_3 20e6 500n 0 0 ]
alter @vstep3n[sin] = [ 0 $&step_3 20e6 500n 0 180 ]

* the choke drops to 100 H for the transient. At 1 GH its branch at the first time steps of some
* 10 fs stands near 1e23 ohm, past double precision: the Newton steps go wrong, the bias cell's
* HBT self-heating sees a NaN and the run stops there. 100 H is still open over the 750 ns, and the
* drive figures hold to 1e-5 from 10 H to 10 kH.
alter lhold = 100
tran 0.2n 750n 0 0.2n
let two_pi = 2 * 3.141592653589793
let vo = v(if_p) - v(if_n)
let vi = v(ifm_p) - v(ifm_n)
let oc = vo * cos(two_pi * 20e6 * time)
let os = vo * sin(two_pi * 20e6 * time)
let ic = vi * cos(two_pi * 20e6 * time)
let is = vi * sin(two_pi * 20e6 * time)
foreach level 1 2 3
  let t_end = 250n * $level
  let t_begin = t_end - 200n
  unlet oci osi ici isi
  meas tran oci integ oc from=$&t_begin to=$&t_end > /dev/null
  meas tran osi integ os from=$&t_begin to=$&t_end > /dev/null
  meas tran ici integ ic from=$&t_begin to=$&t_end > /dev/null
  meas tran isi integ is from=$&t_begin to=$&t_end > /dev/null
  let out_pk = 2 / 200n * sqrt(oci^2 + osi^2)
  let in_pk = 2 / 200n * sqrt(ici^2 + isi^2)
  echo "drive{$level}_in_v = $&in_pk"
  echo "drive{$level}_out_v = $&out_pk"
end
.endc
.end
