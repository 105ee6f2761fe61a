* mixer at a 250 mhz if, -27 dbm through the lna, lo through a tank
.param rf_emf=0.0283 lo_emf=0.405

vcc vcc 0 {vdd}
vmix vcc_mix 0 {vdd}
vif vdd_if 0 {vdd_if}
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if 0 bias

* bias outputs of other blocks held near 0.85 V
xdtrip ib_trip ib_trip 0 0 npn13G2 Nx=1
xdloamp ib_loamp ib_loamp 0 0 npn13G2 Nx=1
xddet ib_det ib_det 0 0 npn13G2 Nx=1
xmif ib_if ib_if 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

vsrc src 0 dc 0 sin(0 {rf_emf} 60.25e9)
rsrc src rf_in 50
xlna rf_in rfm vcc 0 ib_lna lna
xmix rfm lo_p lo_n ifm_p ifm_n vcc_mix 0 ib_mix mixer

* lo amplifier stand-in: 200 ohm behind a 60 GHz tank at vcc
vlop lo_sp 0 dc {vdd} sin({vdd} {lo_emf} 60e9)
vlon lo_sn 0 dc {vdd} sin({vdd} {-lo_emf} 60e9)
rlop lo_sp lo_p 200
rlon lo_sn lo_n 200
xltp lo_p vcc coil l=70p f0=60e9
xltn lo_n vcc coil l=70p f0=60e9
ctp lo_p 0 50f
ctn lo_n 0 50f

* if amplifier input capacitors, biased at 0.6 V
xcinp ifm_p ifa_p cap_cmim w=26e-6 l=26e-6 m=1
xcinn ifm_n ifa_n cap_cmim w=26e-6 l=26e-6 m=1
rinp ifa_p vref 1e6
rinn ifa_n vref 1e6
vref vref 0 0.6

.control
set num_threads=1
define top(a, b) (a + b + abs(a - b)) / 2
save v(ifm_n) v(ifm_p) v(lo_n) v(lo_p) v(rfm) v(vcc) v(vcc_mix) v(xlna.b1) v(xlna.b2) v(xlna.c1) v(xlna.c2) v(xlna.e1) v(xlna.e2) v(xlna.o1) v(xlna.o2) v(xmix.d1) v(xmix.d2) v(xmix.rfb) v(xmix.x1) v(xmix.x2) v(xmix.quad_p) v(xmix.quad_n) v(ifm_p) v(ifm_n) v(lo_p) v(lo_n) i(vcc) i(vmix)
tran 0.5p 10n 0 0.5p

* fundamentals over the last 8 ns: two if cycles, whole rf and lo cycles
let vif = v(ifm_p) - v(ifm_n)
let if_c = vif * cos(2 * pi * 250e6 * time)
let if_s = vif * sin(2 * pi * 250e6 * time)
let rf_c = v(rfm) * cos(2 * pi * 60.25e9 * time)
let rf_s = v(rfm) * sin(2 * pi * 60.25e9 * time)
let lo_c = (v(lo_p) - v(lo_n)) * cos(2 * pi * 60e9 * time)
let lo_s = (v(lo_p) - v(lo_n)) * sin(2 * pi * 60e9 * time)
meas tran if_cos integ if_c from=2n to=10n
meas tran if_sin integ if_s from=2n to=10n
meas tran rf_cos integ rf_c from=2n to=10n
meas tran rf_sin integ rf_s from=2n to=10n
meas tran lo_cos integ lo_c from=2n to=10n
meas tran lo_sin integ lo_s from=2n to=10n
let if_pk_v = 2 * sqrt(if_cos^2 + if_sin^2) / 8n
let rf_pk_v = 2 * sqrt(rf_cos^2 + rf_sin^2) / 8n
let lo_pk_v = sqrt(lo_cos^2 + lo_sin^2) / 8n
let cg_db = 20 * log10(if_pk_v / rf_pk_v)
echo "rf_pk_v = $&rf_pk_v"
echo "lo_pk_v = $&lo_pk_v"
echo "if_pk_v = $&if_pk_v"
echo "cg_db = $&cg_db"
set cg_small = $&cg_db

* supply currents and output common mode
let imix = -i(vmix)
let itot = -i(vmix) - i(vcc)
meas tran imix_a avg imix from=2n to=10n
meas tran icc_a avg itot from=2n to=10n
let drop = v(vcc_mix) - (v(ifm_p) + v(ifm_n)) / 2
meas tran load_drop_v avg drop from=2n to=10n

let vce_max_v = -10
let vbc_max_v = -10
let vce_max_v = top(vce_max_v, vecmax(v(xlna.c1) - v(xlna.e1)))
let vbc_max_v = top(vbc_max_v, vecmax(v(xlna.b1) - v(xlna.c1)))
let vce_max_v = top(vce_max_v, vecmax(v(xlna.o1) - v(xlna.c1)))
let vbc_max_v = top(vbc_max_v, vecmax(v(vcc) - v(xlna.o1)))
let vce_max_v = top(vce_max_v, vecmax(v(xlna.c2) - v(xlna.e2)))
let vbc_max_v = top(vbc_max_v, vecmax(v(xlna.b2) - v(xlna.c2)))
let vce_max_v = top(vce_max_v, vecmax(v(xlna.o2) - v(xlna.c2)))
let vbc_max_v = top(vbc_max_v, vecmax(v(vcc) - v(xlna.o2)))
let vce_max_v = top(vce_max_v, vecmax(v(xmix.x1) - v(xmix.d1)))
let vbc_max_v = top(vbc_max_v, vecmax(v(rfm) - v(xmix.x1)))
let vce_max_v = top(vce_max_v, vecmax(v(xmix.x2) - v(xmix.d2)))
let vbc_max_v = top(vbc_max_v, vecmax(v(xmix.rfb) - v(xmix.x2)))
let vce_max_v = top(vce_max_v, vecmax(v(ifm_p) - v(xmix.x1)))
let vbc_max_v = top(vbc_max_v, vecmax(v(xmix.quad_p) - v(ifm_p)))
let vce_max_v = top(vce_max_v, vecmax(v(ifm_n) - v(xmix.x1)))
let vbc_max_v = top(vbc_max_v, vecmax(v(xmix.quad_n) - v(ifm_n)))
let vce_max_v = top(vce_max_v, vecmax(v(ifm_n) - v(xmix.x2)))
let vbc_max_v = top(vbc_max_v, vecmax(v(xmix.quad_p) - v(ifm_n)))
let vce_max_v = top(vce_max_v, vecmax(v(ifm_p) - v(xmix.x2)))
let vbc_max_v = top(vbc_max_v, vecmax(v(xmix.quad_n) - v(ifm_p)))
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"

* drive scaled for about 180 mV at rfm, for the compression
let emf_large = 0.0283 * 0.18 / rf_pk_v
alter @vsrc[sin] = [ 0 $&emf_large 60.25e9 ]
tran 0.5p 10n 0 0.5p
let vif = v(ifm_p) - v(ifm_n)
let if_c = vif * cos(2 * pi * 250e6 * time)
let if_s = vif * sin(2 * pi * 250e6 * time)
let rf_c = v(rfm) * cos(2 * pi * 60.25e9 * time)
let rf_s = v(rfm) * sin(2 * pi * 60.25e9 * time)
meas tran if_cos_large integ if_c from=2n to=10n
meas tran if_sin_large integ if_s from=2n to=10n
meas tran rf_cos_large integ rf_c from=2n to=10n
meas tran rf_sin_large integ rf_s from=2n to=10n
let if_large_pk_v = 2 * sqrt(if_cos_large^2 + if_sin_large^2) / 8n
let rf_large_pk_v = 2 * sqrt(rf_cos_large^2 + rf_sin_large^2) / 8n
let comp_db = $cg_small - 20 * log10(if_large_pk_v / rf_large_pk_v)
let cg_large_db = 20 * log10(if_large_pk_v / rf_large_pk_v)
echo "rf_large_pk_v = $&rf_large_pk_v"
echo "if_large_pk_v = $&if_large_pk_v"
echo "cg_large_db = $&cg_large_db"
echo "comp_db = $&comp_db"
.endc
.end
