* lna with the mixer as load, 50 ohm source

vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}
xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if 0 bias

* bias outputs of other blocks held near 0.85 V
xdtrip ib_trip ib_trip 0 0 npn13G2 Nx=1
xdloamp ib_loamp ib_loamp 0 0 npn13G2 Nx=1
xddet ib_det ib_det 0 0 npn13G2 Nx=1
xmif ib_if ib_if 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

vsrc src 0 dc 0 ac 1 sin(0 0.01 60.25e9)
rsrc src rf_in 50
xlna rf_in rfm vcc 0 ib_lna lna
xmix rfm lo_p lo_n ifm_p ifm_n vcc 0 ib_mix mixer

* lo port at vcc through the lo amplifier's tank resistance
rlop lo_p vcc 200
rlon lo_n vcc 200

.control
set num_threads=1
set width=200
define top(a, b) (a + b + abs(a - b)) / 2

op
echo "op supply: $&i(vcc) A"
echo "op bias pin: $&v(ib_lna) V"
let vce = v(xlna.c1) - v(xlna.e1)
let vbe = v(xlna.b1) - v(xlna.e1)
let ic = @q.xlna.xq1.qnpn13g2[ic] * 1e3
echo "op xlna.xq1: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(xlna.o1) - v(xlna.c1)
let vbe = v(vcc) - v(xlna.c1)
let ic = @q.xlna.xq2.qnpn13g2[ic] * 1e3
echo "op xlna.xq2: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(xlna.c2) - v(xlna.e2)
let vbe = v(xlna.b2) - v(xlna.e2)
let ic = @q.xlna.xq3.qnpn13g2[ic] * 1e3
echo "op xlna.xq3: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(xlna.o2) - v(xlna.c2)
let vbe = v(vcc) - v(xlna.c2)
let ic = @q.xlna.xq4.qnpn13g2[ic] * 1e3
echo "op xlna.xq4: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(ib_lna) - v(xlna.eb)
let vbe = v(ib_lna) - v(xlna.eb)
let ic = @q.xlna.xqb.qnpn13g2[ic] * 1e3
echo "op xlna.xqb: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(xmix.x1) - v(xmix.d1)
let vbe = v(rfm) - v(xmix.d1)
let ic = @q.xmix.xqrf1.qnpn13g2[ic] * 1e3
echo "op xmix.xqrf1: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(xmix.x2) - v(xmix.d2)
let vbe = v(xmix.rfb) - v(xmix.d2)
let ic = @q.xmix.xqrf2.qnpn13g2[ic] * 1e3
echo "op xmix.xqrf2: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(ifm_p) - v(xmix.x1)
let vbe = v(lo_p) - v(xmix.x1)
let ic = @q.xmix.xq1.qnpn13g2[ic] * 1e3
echo "op xmix.xq1: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(ifm_n) - v(xmix.x1)
let vbe = v(lo_n) - v(xmix.x1)
let ic = @q.xmix.xq2.qnpn13g2[ic] * 1e3
echo "op xmix.xq2: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(ifm_n) - v(xmix.x2)
let vbe = v(lo_p) - v(xmix.x2)
let ic = @q.xmix.xq3.qnpn13g2[ic] * 1e3
echo "op xmix.xq3: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(ifm_p) - v(xmix.x2)
let vbe = v(lo_n) - v(xmix.x2)
let ic = @q.xmix.xq4.qnpn13g2[ic] * 1e3
echo "op xmix.xq4: vce $&vce V, vbe $&vbe V, ic $&ic mA"
let vce = v(ib_mix) - v(xmix.eb)
let vbe = v(ib_mix) - v(xmix.eb)
let ic = @q.xmix.xqb.qnpn13g2[ic] * 1e3
echo "op xmix.xqb: vce $&vce V, vbe $&vbe V, ic $&ic mA"

* gain over emf/2 and match
ac lin 41 55e9 65e9
let zin = v(rf_in) / ((1 - v(rf_in)) / 50)
let g = db(v(rfm) / 0.5)
let s11 = db((zin - 50) / (zin + 50))
meas ac gain_57_db find g at=57.25e9
meas ac gain_db find g at=60.25e9
meas ac gain_64_db find g at=64e9
meas ac gain_min_db min g from=57e9 to=64e9
meas ac gain_max_db max g from=57e9 to=64e9
meas ac s11_db find s11 at=60.25e9
meas ac s11_band_db max s11 from=57e9 to=64e9

* noise figure against the source resistor's own noise
* sparse solver on purpose: klu gives wrong .noise results
noise v(rfm) vsrc lin 1 60.25e9 60.25e9 1
setplot noise1
let nf = 20 * log10(onoise_spectrum / onoise_rsrc)
echo "nf_db = $&nf"

* output 1 db point from a drive sweep
* junction peaks over every drive up to the first one giving 300 mV at rfm
save v(ib_lna) v(ib_mix) v(ifm_n) v(ifm_p) v(lo_n) v(lo_p) v(rf_in) v(rfm) v(vcc) v(xlna.b1) v(xlna.b2) v(xlna.c1) v(xlna.c2) v(xlna.e1) v(xlna.eb) v(xlna.o1) v(xlna.o2) v(xlna.e2) v(xmix.d1) v(xmix.d2) v(xmix.eb) v(xmix.rfb) v(xmix.x1) v(xmix.x2) v(xmix.quad_p) v(xmix.quad_n)
set o1db = 0
set prev_out = 0
set prev_comp = 0
set ref_gain = 0
set vce_keep = -10
set vbc_keep = -10
set peaks_done = 0
foreach emf 0.01 0.03 0.045 0.06 0.075 0.09 0.11 0.13 0.15
  alter @vsrc[sin] = [ 0 $emf 60.25e9 ]
  tran 0.25p 1.2n 0 0.25p
  let rc = v(rfm) * cos(2 * pi * 60.25e9 * time)
  let rs = v(rfm) * sin(2 * pi * 60.25e9 * time)
  meas tran rfm_cos integ rc from=0.868n to=1.2n
  meas tran rfm_sin integ rs from=0.868n to=1.2n
  let out = 2 * sqrt(rfm_cos^2 + rfm_sin^2) / (1.2n - 0.868n)
  let gain = 20 * log10(out / ($emf / 2))
  if $ref_gain = 0
    set ref_gain = $&gain
  end
  let comp = $ref_gain - gain
  echo "drive $emf V emf: rfm $&out V peak, compression $&comp dB"
  if $o1db = 0
    if comp >= 1
      let x = $prev_out + (out - $prev_out) * (1 - $prev_comp) / (comp - $prev_comp)
      set o1db = $&x
    end
  end
  if $peaks_done = 0
    let vce_max_v = $vce_keep
    let vbc_max_v = $vbc_keep
    let vce_max_v = top(vce_max_v, vecmax(v(xlna.c1) - v(xlna.e1)))
    let vbc_max_v = top(vbc_max_v, vecmax(v(xlna.b1) - v(xlna.c1)))
    let vce_max_v = top(vce_max_v, vecmax(v(xlna.o1) - v(xlna.c1)))
    let vbc_max_v = top(vbc_max_v, vecmax(v(vcc) - v(xlna.o1)))
    let vce_max_v = top(vce_max_v, vecmax(v(xlna.c2) - v(xlna.e2)))
    let vbc_max_v = top(vbc_max_v, vecmax(v(xlna.b2) - v(xlna.c2)))
    let vce_max_v = top(vce_max_v, vecmax(v(xlna.o2) - v(xlna.c2)))
    let vbc_max_v = top(vbc_max_v, vecmax(v(vcc) - v(xlna.o2)))
    let vce_max_v = top(vce_max_v, vecmax(v(ib_lna) - v(xlna.eb)))
    let vbc_max_v = top(vbc_max_v, vecmax(v(ib_lna) - v(ib_lna)))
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
    let vce_max_v = top(vce_max_v, vecmax(v(ib_mix) - v(xmix.eb)))
    let vbc_max_v = top(vbc_max_v, vecmax(v(ib_mix) - v(ib_mix)))
    set vce_keep = $&vce_max_v
    set vbc_keep = $&vbc_max_v
    if out >= 0.3
      set peaks_done = 1
    end
  end
  set prev_out = $&out
  set prev_comp = $&comp
end
echo "vce_max_v = $vce_keep"
echo "vbc_max_v = $vbc_keep"
if $o1db = 0
  echo "no 1 dB compression within the sweep, last output $prev_out V peak"
else
  echo "o1db_v = $o1db"
end
.endc
.end
