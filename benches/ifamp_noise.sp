ifamp input noise
* a deck of its own, because its bias cell at fixed supplies stopped the transient of the
* harmonic bench with a step too small at fast_hot_low

* 10 Tohm from every node to ground lets the operating point converge at slow_cold, where the
* pseudo-resistor midpoints are otherwise floating. It is far above every impedance in the loop.
.option rshunt=1e13

* noise copy: the ota in the ifamp's own feedback network cell, precharge and output short released
* the noise input is a series source at one gate, so inoise is the ota input noise
* ideal 1 GH chokes hold the gates at the servo's tap plus an offset in the operating point, open
* above 1 kHz. The control section searches the offset at which they carry nothing, the level where
* the amplifier settles, as in the ifamp_loop bench.
vdd2 nvdd 0 {vdd_if}
vcc2 nvcc 0 {vdd}
vmix2 nmix 0 {vdd-0.1}
xnbias nb_lna nb_trip nb_loamp nb_mix nb_det nbias nvcc nvdd 0 bias
vnlna nb_lna 0 0.85
vntrip nb_trip 0 0.85
vnloamp nb_loamp 0 0.85
vnmixb nb_mix 0 0.85
vndet nb_det 0 0.85
rnmp nmix nm_p 60
rnmn nmix nm_n 60
xnnet nm_p nm_n 0 ngp ngn no_p no_n nref 0 nvdd 0 nvdd nbias nvdd 0 ifamp_fb
xnota ngq ngn nref 0 nvdd nbias ncm no_p no_n ncm nvdd 0 ota
vnin ngq ngp dc 0 ac 1
rnload no_p no_n 10k
cnloadp no_p 0 2p
cnloadn no_n 0 2p
erefl refl_copy 0 xnnet.refl 0 1
vhold hold refl_copy dc 0
lnbp hold ngp 1g
lnbn hold ngn 1g
.nodeset v(xnnet.pr1)=0.6 v(xnnet.pr2)=0.6

.control
set num_threads=1

* settled gate level: secant steps on the offset, each at most 50 mV, until the chokes' current
* crosses zero
op
set offset_last = 0
set current_last = "$&i(vhold)"
set offset_now = 0.02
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
let gate_cm = (v(ngp) + v(ngn)) / 2
echo "gate_cm_v = $&gate_cm"
destroy all

* ota input noise at 1 MHz
noise v(no_p, no_n) vnin dec 20 1e5 1e8
* point 20 of the sweep is 1 MHz
setplot noise1
let nv = inoise_spectrum[20] * 1e9
echo "noise_nv = $&nv"
.endc
.end
