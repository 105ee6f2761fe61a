lo chain block run for the model: harmonics at the lo port and the drive at the input
.include spice/lo_chain.spice

vcc vcc 0 {vdd}
vif vdd_if 0 {vdd_if}

* 20 GHz lo, 0 dBm a side from 50 ohm, antiphase
vlo_p src_p 0 sin(0 {lo_emf} 20e9 0 0 0)
vlo_n src_n 0 sin(0 {lo_emf} 20e9 0 0 180)
rsrc_p src_p lo_in_p 50
rsrc_n src_n lo_in_n 50

xchain lo_in_p lo_in_n lo_p lo_n vcc 0 ib_trip loamp_ctl lo_chain
xloop sense ib_loamp loamp_ctl vcc vdd_if 0 lo_loop

* the level loop starts near its level at tt and has pulled in by 20 ns
.ic v(xloop.int)=0.5 v(xloop.o1)=0.7 v(xloop.zero)=0.7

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

.control
set num_threads=1
save lo_p lo_n lo_in_p lo_in_n vcc
tran 0.5p 24n 0 0.5p

* phasors over 23 to 24 ns, twenty whole cycles of 20 GHz
let two_pi = 2 * 3.141592653589793
set node = ( lo_p lo_n lo_in_p lo_in_n )
foreach k 1 2 3 4
  unlet dc_level
  meas tran dc_level avg v($node[$k]) from=23n to=24n > /dev/null
  let dc_{$node[$k]} = dc_level
  let ac_part = v($node[$k]) - dc_level
  foreach harmonic 1 2 3
    unlet re_int im_int
    let re = ac_part * cos(two_pi * $harmonic * 20e9 * time)
    let im = ac_part * sin(two_pi * $harmonic * 20e9 * time)
    meas tran re_int integ re from=23n to=24n > /dev/null
    meas tran im_int integ im from=23n to=24n > /dev/null
    let h_re = 2 / 1n * re_int
    let h_im = 2 / 1n * im_int
    echo "h{$harmonic}_re_{$node[$k]} = $&h_re"
    echo "h{$harmonic}_im_{$node[$k]} = $&h_im"
  end
end
meas tran vcc_level avg v(vcc) from=23n to=24n > /dev/null
let shift = (dc_lo_p + dc_lo_n) / 2 - vcc_level
echo "lo_dc_v = $&shift"
.endc
.end
