bias start-up after vcc steps and ramps
.option method=gear
.csparam vfull={vdd}

* vdd_if is up from the start; each run sets the vcc waveform
vcc vcc 0 dc {vdd} pwl(0 0 1n {vdd})
vdd vdd_if 0 {vdd_if}

xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if 0 bias

* the blocks' vbe replicas, each behind a sense source
vlna ib_lna lna 0
xqlna lna lna elna 0 npn13G2 Nx=1
xrlna elna 0 0 rppd w=1e-6 l=7e-6 m=1 b=0
vmix ib_mix mix 0
xqmix mix mix emix 0 npn13G2 Nx=1
xrmix emix 0 0 rppd w=1e-6 l=9.78e-6 m=1 b=0
vtrip ib_trip trip 0
xqtrip trip trip etrip 0 npn13G2 Nx=1
xrtrip etrip 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
vloamp ib_loamp loamp 0
xqloamp loamp loamp eloamp 0 npn13G2 Nx=1
xrloamp eloamp 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
vdet ib_det det 0
xqdet det det edet 0 npn13G2 Nx=1
xrdet edet 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0

* the if amplifier's ibias diode
vif ib_if if 0
xmif if if 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save i(vcc) i(vlna) i(vmix) i(vtrip) i(vloamp) i(vdet) i(vif)

* working point at full supply, kept in the const plot for the runs below
op
let startup = 1e6 * (abs(@n.xbias.xms2.nsg13_hv_pmos[ids]) + abs(@n.xbias.xms3.nsg13_hv_nmos[ids]))
let total = -1e6 * i(vcc)
let lna = 1e6 * i(vlna)
let mix = 1e6 * i(vmix)
let trip = 1e6 * i(vtrip)
let loamp = 1e6 * i(vloamp)
let det = 1e6 * i(vdet)
let if = 1e6 * i(vif)
echo "ib_lna_ua = $&lna"
echo "ib_mix_ua = $&mix"
echo "ib_trip_ua = $&trip"
echo "ib_loamp_ua = $&loamp"
echo "ib_det_ua = $&det"
echo "ib_if_ua = $&if"
echo "startup_ua = $&startup"
echo "bias_supply_ua = $&total"
setplot const
let ref = vector(6)
let ref[0] = op1.lna
let ref[1] = op1.mix
let ref[2] = op1.trip
let ref[3] = op1.loamp
let ref[4] = op1.det
let ref[5] = op1.if
let ends = vector(3)
let ends[0] = 1e-9
let ends[1] = 2e-6
let ends[2] = 1.01e-3

* each run reads every output 5 us after vcc is full, against the working point, and the
* largest dip below the settled value after the first peak, which a ringing loop would show.
* The value read is the first time point at or after the read time.
* The 1 ns step leaves pg coupled to vcc and vb at ground, the core's zero-current state
let index = 0
foreach run step fast slow
  if index eq 1
    alter @vcc[pwl] = [ 0 0 1e-6 0 2e-6 $&vfull ]
  end
  if index eq 2
    alter @vcc[pwl] = [ 0 0 10e-6 0 1.01e-3 $&vfull ]
  end
  if index lt 2
    tran 2n 12u 0 2n
  else
    tran 100n 1.02m 0 100n
  end
  let full = const.ends[const.index]
  let read = full + 5e-6
  let late = time ge full
  let error = 0
  let ring = 0
  let overshoot = 0
  let k = 0
  foreach out vlna vmix vtrip vloamp vdet vif
    let current = 1e6 * i($out)
    let first = vecmin(time + (time lt read))
    let value = vecmax(current * (time eq first))
    let error = max(error, 100 * abs(value / const.ref[k] - 1))
    let settled = current[length(current) - 1]
    let peak = vecmax(current * late)
    let tpeak = vecmin(time + (current * late lt peak))
    let after = time ge tpeak
    let ring = max(ring, 100 * (settled - vecmin(current + 1e6 * (1 - after))) / settled)
    let overshoot = max(overshoot, 100 * (peak / settled - 1))
    let k = k + 1
  end
  echo "error_{$run}_pct = $&error"
  echo "ring_{$run}_pct = $&ring"
  echo "overshoot_{$run}_pct = $&overshoot"
  let const.index = const.index + 1
end
.endc
.end
