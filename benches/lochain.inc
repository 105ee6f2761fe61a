.include benches/lochain_setup.inc

* The integrator has no dc state without the lo, so the operating point holds it near its level
* at tt, and the loop pulls in from there within about 12 ns. Extremes are read over the last 4 ns
* and the lines over the last nanosecond
.param t_stop = 24n
.ic v(xloop.int)=0.5 v(xloop.o1)=0.7 v(xloop.zero)=0.7
.csparam lo_hz = {lo_hz}
.csparam t_stop = {t_stop}

.control
set num_threads=1

set hbt_name = ( lo_loop.q1 lo_loop.q2 lo_loop.q4 lo_loop.q5 tripler.q1 tripler.q2 tripler.q3 tripler.q4 tripler.q5 tripler.q6 lo_amp.q1 lo_amp.q2 lo_amp.q3 lo_amp.q4 lo_amp.q5 lo_amp.q6 lo_amp.q7 detector.q1 detector.q2 detector.q3 detector.q4 )
set hbt_c = ( ib_loamp vcc xloop.rep_hold xloop.step xchain.lo3_p xchain.lo3_n ib_trip xchain.xtrip.shift xchain.xtrip.regulator xchain.xtrip.pair_bias xchain.xamp.cascode_p xchain.xamp.cascode_n lo_n lo_p loamp_ctl xchain.xamp.shift xchain.xamp.base_bias vcc vcc ib_det xdet.hold )
set hbt_b = ( ib_loamp vcc ib_loamp ib_loamp xchain.xtrip.base_p xchain.xtrip.base_n ib_trip ib_trip xchain.xtrip.shift xchain.xtrip.pair_bias xchain.xamp.base_p xchain.xamp.base_n vcc vcc loamp_ctl loamp_ctl xchain.xamp.shift lo_p lo_n ib_det ib_det )
set hbt_e = ( xloop.rd xloop.rep_hold xloop.rb xloop.rs xchain.tail_top xchain.tail_top xchain.xtrip.replica_emitter xchain.xtrip.mirror_emitter 0 xchain.xtrip.regulator xchain.xamp.tail xchain.xamp.tail xchain.xamp.cascode_p xchain.xamp.cascode_n xchain.xamp.replica_emitter xchain.xamp.mirror_emitter 0 xdet.hold xdet.hold xdet.replica_emitter xdet.mirror_emitter )
set hbt_index = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 )

* dc operating point of every hbt
op
echo "hbt operating point (V): vbe vce vbc"
foreach i $hbt_index
  let vbe = $hbt_b[$i] - $hbt_e[$i]
  let vce = $hbt_c[$i] - $hbt_e[$i]
  let vbc = $hbt_b[$i] - $hbt_c[$i]
  echo "op $hbt_name[$i] $&vbe $&vce $&vbc"
end
let supply_ma = -1000 * i(vcc)
echo "op supply current (mA) $&supply_ma"
let src_top = v(xloop.src)
set src_top = "$&src_top"

* 2 ns run, steady state read from 1 to 2 ns (20 lo cycles)
save lo_p lo_n xchain.lo3_p xchain.lo3_n det sense xloop.ref xloop.int xloop.src vcc_chain#branch
foreach i $hbt_index
  save $hbt_c[$i] $hbt_b[$i] $hbt_e[$i]
end
tran 0.5p $&t_stop 0 0.5p

* extremes over the last 4 ns, once the loop has pulled in
let window = time ge (t_stop - 4n)
echo "hbt extremes over the last 4 ns (V): largest vce, largest vbc, smallest vbe"
let vce_max = -10
let vbc_max = -10
foreach i $hbt_index
  let vce = $hbt_c[$i] - $hbt_e[$i]
  let vbc = $hbt_b[$i] - $hbt_c[$i]
  let vce_peak = vecmax(vce * window - 10 * (1 - window))
  let vbc_peak = vecmax(vbc * window - 10 * (1 - window))
  let vbe = $hbt_b[$i] - $hbt_e[$i]
  let vbe_low = vecmin(vbe * window + 10 * (1 - window))
  echo "swing $hbt_name[$i] $&vce_peak $&vbc_peak $&vbe_low"
  if vce_peak gt vce_max
    let vce_max = vce_peak
  end
  if vbc_peak gt vbc_max
    let vbc_max = vbc_peak
  end
end

* single-bin dft over the whole lo cycles of the last nanosecond; a failed meas must not leave an
* old value behind
let two_pi = 2 * 3.141592653589793
let t_to = t_stop
let t_from = t_to - floor(1n * lo_hz) / lo_hz
let t_span = t_to - t_from
set dft_node = ( lo_p lo_n xchain.lo3_p xchain.lo3_n )
set dft_tag = ( lo_p lo_n lo3_p lo3_n )
foreach k 1 2 3 4
  unlet dc_level
  meas tran dc_level avg v($dft_node[$k]) from=$&t_from to=$&t_to > /dev/null
  let ac_part = v($dft_node[$k]) - dc_level
  foreach harmonic 1 2 3
    unlet re_int im_int
    let re = ac_part * cos(two_pi * $harmonic * lo_hz * time)
    let im = ac_part * sin(two_pi * $harmonic * lo_hz * time)
    meas tran re_int integ re from=$&t_from to=$&t_to > /dev/null
    meas tran im_int integ im from=$&t_from to=$&t_to > /dev/null
    let h{$harmonic}_{$dft_tag[$k]} = 2 / t_span * sqrt(re_int^2 + im_int^2)
  end
end

* rejection at the lo port, the worse of the two sides
let hrr2_p = 20 * log10(h3_lo_p / h2_lo_p)
let hrr2_n = 20 * log10(h3_lo_n / h2_lo_n)
let hrr1_p = 20 * log10(h3_lo_p / h1_lo_p)
let hrr1_n = 20 * log10(h3_lo_n / h1_lo_n)
let hrr2 = hrr2_p
if hrr2_n lt hrr2_p
  let hrr2 = hrr2_n
end
let hrr1 = hrr1_p
if hrr1_n lt hrr1_p
  let hrr1 = hrr1_n
end
let lo_amp = (h3_lo_p + h3_lo_n) / 2
let lo3_amp = (h3_lo3_p + h3_lo3_n) / 2

* loop state: the detector's sense tap against the reference, and the control left to spare, the share of the largest
* control current (the operating point without lo, with the integrator at its top) not in use
unlet det_level sense_level ref_level src_level
meas tran det_level avg v(det) from=$&t_from to=$&t_to > /dev/null
meas tran sense_level avg v(sense) from=$&t_from to=$&t_to > /dev/null
meas tran ref_level avg v(xloop.ref) from=$&t_from to=$&t_to > /dev/null
meas tran src_level avg v(xloop.src) from=$&t_from to=$&t_to > /dev/null
let loop_error_mv = 1000 * (sense_level - ref_level)
unlet chain_current
meas tran chain_current avg i(vcc_chain) from=$&t_from to=$&t_to > /dev/null
let chain_ma = -1000 * chain_current
let spare_pct = 100 * (1 - src_level / $src_top)

* lines at lo_p that are no harmonic of 20 GHz: what is left after the first twelve harmonics are
* taken out, relative to the 60 GHz line. An oscillation of the tanks' common mode shows here
unlet dc_level
meas tran dc_level avg v(lo_p) from=$&t_from to=$&t_to > /dev/null
let level = v(lo_p) - dc_level
let rest = level
foreach harmonic 1 2 3 4 5 6 7 8 9 10 11 12
  unlet re_int im_int
  let re = level * cos(two_pi * $harmonic * lo_hz * time)
  let im = level * sin(two_pi * $harmonic * lo_hz * time)
  meas tran re_int integ re from=$&t_from to=$&t_to > /dev/null
  meas tran im_int integ im from=$&t_from to=$&t_to > /dev/null
  let rest = rest - 2 / t_span * (re_int * cos(two_pi * $harmonic * lo_hz * time) + im_int * sin(two_pi * $harmonic * lo_hz * time))
end
unlet rest_int
let rest_square = rest * rest
meas tran rest_int integ rest_square from=$&t_from to=$&t_to > /dev/null
let spur = 20 * log10(sqrt(2 * rest_int / t_span) / h3_lo_p)
echo "spur_db = $&spur"

echo "harmonics at lo_p (V): $&h1_lo_p $&h2_lo_p $&h3_lo_p"
echo "harmonics at lo_n (V): $&h1_lo_n $&h2_lo_n $&h3_lo_n"
echo "harmonics at lo3_p (V): $&h1_lo3_p $&h2_lo3_p $&h3_lo3_p"
echo "hrr2_db = $&hrr2"
echo "hrr1_db = $&hrr1"
echo "lo_amp_v = $&lo_amp"
echo "lo3_amp_v = $&lo3_amp"
echo "vce_max_v = $&vce_max"
echo "vbc_max_v = $&vbc_max"
echo "det_v = $&det_level"
echo "loop_error_mv = $&loop_error_mv"
echo "spare_pct = $&spare_pct"
echo "chain_ma = $&chain_ma"
.endc
