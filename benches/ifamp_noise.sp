ifamp input noise
* a deck of its own, because its bias cell at fixed supplies stopped the transient of the
* harmonic bench with a step too small at fast_hot_low

* 10 Tohm from every node to ground lets the operating point converge at slow_cold, where the
* pseudo-resistor midpoints are otherwise floating. It is far above every impedance in the loop.
.option rshunt=1e13

* noise copy: the ota in the ifamp's own feedback network cell, precharge and output short released
* the noise input is a series source at one gate, so inoise is the ota input noise
* ideal 1 GH chokes hold the gates at refl in the operating point, open above 1 kHz
* refl is where the gate servo settles; the pseudo-resistors then carry more than the gate
* leakage, so their noise here is on the high side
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
lnbp xnnet.refl ngp 1g
lnbn xnnet.refl ngn 1g
.nodeset v(xnnet.pr1)=0.6 v(xnnet.pr2)=0.6

.control
set num_threads=1

* ota input noise at 1 MHz
noise v(no_p, no_n) vnin dec 20 1e5 1e8
* point 20 of the sweep is 1 MHz
setplot noise1
let nv = inoise_spectrum[20] * 1e9
echo "noise_nv = $&nv"
.endc
.end
