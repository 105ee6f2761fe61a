bias loops: load steps on the tripler pair bias and the lo amplifier base bias regulators

.include spice/coil.spice
.include spice/lo_chain.spice

* supplies
vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}

* lo inputs idle on their 50 ohm sources, so the regulators sit at their dc bias
rsrc_p lo_in_p 0 50
rsrc_n lo_in_n 0 50

xchain lo_in_p lo_in_n lo_p lo_n vcc 0 ib_trip loamp_ctl lo_chain

* the level loop sees no lo here and holds the lo amplifier's bias at its top, as in the product
xloop sense ib_loamp loamp_ctl vcc vdd_if 0 lo_loop

* lo port loads as in the channel
xwire_lo_p lo_p 0 cparasitic C=10f
xwire_lo_n lo_n 0 cparasitic C=10f
xmix rfm lo_p lo_n ifm_p ifm_n vcc 0 ib_mix mixer
xdet lo_p lo_n det sense vcc 0 ib_det detector
crf rfm rf_src 1p
rrf rf_src 0 50
cif_p ifm_p 0 1p
cif_n ifm_n 0 1p

xbias ib_lna ib_trip ib_loamp ib_mix ib_det ib_if vcc vdd_if 0 bias
rib_lna ib_lna 0 8k
rib_if ib_if 0 8k

* load steps of 20 uA drawn from each regulated node, 10 ps edges; the nodes are reached by their
* names inside the cells, as the extracted cells label them
istep_trip xchain.xtrip.pair_bias 0 pulse(0 20u 2n 10p 10p 1 2)
istep_amp xchain.xamp.base_bias 0 pulse(0 20u 12n 10p 10p 1 2)

.control
set num_threads=1
save xchain.xtrip.pair_bias xchain.xamp.base_bias
tran 2p 22n 0 2p

* each step: level before, extreme after, level 8 ns later; overshoot in percent of the settled step
set node = ( xchain.xtrip.pair_bias xchain.xamp.base_bias )
set tag = ( trip amp )
set start = ( 2n 12n )
set before = ( 1.9n 11.9n )
set after = ( 10n 20n )
set stop = ( 10.5n 20.5n )
foreach k 1 2
  unlet v_before v_low v_settled
  meas tran v_before avg v($node[$k]) from=$before[$k] to=$start[$k] > /dev/null
  meas tran v_low min v($node[$k]) from=$start[$k] to=$stop[$k] > /dev/null
  meas tran v_settled avg v($node[$k]) from=$after[$k] to=$stop[$k] > /dev/null
  let step_mv = 1000 * (v_before - v_settled)
  let overshoot = 100 * (v_settled - v_low) / (v_before - v_settled)
  let impedance = 1000 * step_mv / 20
  echo "$tag[$k]: dc $&v_before V, step $&step_mv mV, $&impedance ohm"
  echo "{$tag[$k]}_overshoot_pct = $&overshoot"
end
.endc

.end
