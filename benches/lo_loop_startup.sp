lo loop start-up: the lo level after power-up, with the 20 GHz applied after and before it

.param lo_hz = 20e9 lo_emf = 0.6325
.include benches/lochain_setup.inc

* Two pull-ins at 60 GHz steps, 40 ns each, from the states that power-up leaves.
* 20 GHz after power-up: the supplies and the bias block are up and settled (their start-up is
* the bias_startup rows, within 2% 5 us after vcc), and the loop has seen no lo, so its integrator
* sits at its top. The operating point is that state, and the lo starts at 0 ns.
* 20 GHz before power-up: the loop's capacitors start discharged, with no control current, while
* the lo is present from 0 ns. Nothing slower than the loop is left after 40 ns, so the level at
* 40 ns stands for the level 50 us after vcc is up.
.param int_start = 0 o1_start = 0 zero_start = 0
.ic v(xloop.int)={int_start} v(xloop.o1)={o1_start} v(xloop.zero)={zero_start}
.csparam lo_hz = {lo_hz}

.control
set num_threads=1
let two_pi = 2 * 3.141592653589793
let t_end = 40n
let t_from = t_end - floor(1n * lo_hz) / lo_hz
let t_span = t_end - t_from
let t_early_to = t_end - 5n
let t_early_from = t_early_to - t_span

* the state that the loop holds without lo, for the first run
op
let int_top = v(xloop.int)
let o1_top = v(xloop.o1)
let zero_top = v(xloop.zero)
echo "loop at its top without lo (V): int $&int_top, o1 $&o1_top"

set start_name = ( after before )
foreach k 1 2
  if $k eq 1
    alterparam int_start = $&int_top
    alterparam o1_start = $&o1_top
    alterparam zero_start = $&zero_top
  else
    alterparam int_start = 0
    alterparam o1_start = 0
    alterparam zero_start = 0
  end
  reset
  save lo_p lo_n det
  tran 0.5p 40n 0 0.5p

  * lo line at the mixer, peak a side, over the last nanosecond and 5 ns before it
  let ac_part = (v(lo_p) - v(lo_n)) / 2
  let re = ac_part * cos(two_pi * 3 * lo_hz * time)
  let im = ac_part * sin(two_pi * 3 * lo_hz * time)
  unlet re_int im_int re_early im_early
  meas tran re_int integ re from=$&t_from to=$&t_end > /dev/null
  meas tran im_int integ im from=$&t_from to=$&t_end > /dev/null
  meas tran re_early integ re from=$&t_early_from to=$&t_early_to > /dev/null
  meas tran im_early integ im from=$&t_early_from to=$&t_early_to > /dev/null
  let level = 2 / t_span * sqrt(re_int^2 + im_int^2)
  let early = 2 / t_span * sqrt(re_early^2 + im_early^2)
  set level_$k = "$&level"
  set early_$k = "$&early"
  echo "lo $start_name[$k] power-up (V): $&early at 35 ns, $&level at 40 ns"
end

* the larger of the two runs' drift over their last 5 ns and of their difference at 40 ns, against
* the level of the run that starts without control current
let drift_after = abs($level_1 - $early_1)
let drift_before = abs($level_2 - $early_2)
let apart = abs($level_1 - $level_2)
let worst = drift_after
if drift_before gt worst
  let worst = drift_before
end
if apart gt worst
  let worst = apart
end
let startup = 100 * worst / $level_2
echo "startup_pct = $&startup"
.endc

.end
