* sustrio in production test mode: detector to atest, tester tone to the if output
.include spice/lo_chain.spice
.include spice/sustrio.spice

* The 20 GHz synthesizer stays off. The whole channel with its LO runs at 0.5 ps steps and costs
* about a CPU-minute for every 10 ns, while the meter's 20 pF settles over hundreds of ns and the
* tone is read 0.1 ms after tone_en, so det is read here at its no-LO level. The detector bench
* covers det at 0.085 and 0.17 V of LO through the same switch and meter.
.option method=gear vntol=1e-5 abstol=1e-11

xdut rf_in lo_in_p lo_in_n if_p if_n atest tone det_en tone_en vcc_ok vcc vdd_if 0 sustrio

* power-up: vcc up, vdd_if ramps in 1 us, the controller raises vcc_ok with it
vvcc vcc 0 {vdd}
vvdd_if vdd_if 0 pwl(0 0 1u {vdd_if})
vok okdrv 0 pwl(0 0 1u {vdd_if})
rok okdrv vcc_ok 1k

* tester's serial lines at 10 MHz, 3 ns edges at vdd_if: rst_n pulsed after power-up, then
* 1010_0011 msb first with sdi set on the falling edge of sclk, loaded by sen's rising edge at
* 20 us. After the read the same word is sent again, so that sdo reads back the word held.
vrst rst_n 0 pwl(0 {vdd_if} 2u {vdd_if} 2.003u 0 3u 0 3.003u {vdd_if})
vsen sen 0 pwl(0 {vdd_if} 19.15u {vdd_if} 19.153u 0 20u 0 20.003u {vdd_if}
+ 125.15u {vdd_if} 125.153u 0 126u 0 126.003u {vdd_if})
* sclk: two bursts of eight, in series
vsclk sclk sclk_again pulse(0 {vdd_if} 19.2u 3n 3n 47n 100n 8)
vsclk_again sclk_again 0 pulse(0 {vdd_if} 125.2u 3n 3n 47n 100n 8)
vsdi sdi 0 pwl(0 0 19.15u 0 19.153u {vdd_if} 19.25u {vdd_if} 19.253u 0 19.35u 0 19.353u {vdd_if}
+ 19.45u {vdd_if} 19.453u 0 19.75u 0 19.753u {vdd_if} 19.95u {vdd_if} 19.953u 0
+ 125.15u 0 125.153u {vdd_if} 125.25u {vdd_if} 125.253u 0 125.35u 0 125.353u {vdd_if}
+ 125.45u {vdd_if} 125.453u 0 125.75u 0 125.753u {vdd_if} 125.95u {vdd_if} 125.953u 0)

* test port RTL in Icarus. One threshold at vdd_if / 2 and no unknown band: an edge through an
* unknown level reaches the RTL as two edges (0 to x and x to 1) and would clock it twice.
.model to_logic adc_bridge(in_low={vdd_if/2} in_high={vdd_if/2})
.model to_pin dac_bridge(out_low=0 out_high={vdd_if} t_rise=1n t_fall=1n)
.model port d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_port.vvp"]
ainputs [sclk sdi sen rst_n] [sclk_d sdi_d sen_d rst_n_d] to_logic
aport [sclk_d sdi_d sen_d rst_n_d] [sdo_d det_en_d tone_en_d] port
aoutputs [sdo_d det_en_d tone_en_d] [sdo det_drv tone_drv] to_pin

* port outputs through a cell's output resistance, sdo into the tester
rdet_en det_drv det_en 2k
rtone_en tone_drv tone_en 2k
rsdo sdo 0 1meg

* tester: tone of 1 MHz and 20 mV peak at 0 V DC from 50 ohm, meter of 1 Mohm and 20 pF
vtone tone_src 0 dc 0 sin(0 20m 1e6 0 0 0)
rtone tone_src tone 50
rmeter atest 0 1meg
cmeter atest 0 20p

* antenna port and synthesizer idle in their 50 ohm
rrf rf_in 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

* if load: 10 kohm differential, 2 pF a side
rload if_p if_n 10k
cload_p if_p 0 2p
cload_n if_n 0 2p

.control
set num_threads=1
save if_p if_n atest xdut.det det_en tone_en vdd_if sdo

* the tester reads 0.1 ms after the command, over five tone cycles, then sends the word again
tran 10n 126.1u 0 10n
let t_read = 120u
let t_stop = 125u

* tone gain from the source EMF to the differential output, and the same with tone_en still low
* over five cycles before the command
let vo = v(if_p) - v(if_n)
let w1 = 2 * pi * 1e6
let oc = vo * cos(w1 * time)
let os = vo * sin(w1 * time)
meas tran toc integ oc from=$&t_read to=$&t_stop > /dev/null
meas tran tos integ os from=$&t_read to=$&t_stop > /dev/null
let tone_amp = 2 / (t_stop - t_read) * sqrt(toc^2 + tos^2)
let tone_gain = 20 * log10(tone_amp / 20m)
echo "tone_gain_db = $&tone_gain"
meas tran toc_off integ oc from=14u to=19u > /dev/null
meas tran tos_off integ os from=14u to=19u > /dev/null
let off_amp = 2 / 5u * sqrt(toc_off^2 + tos_off^2)
let tone_off = 20 * log10(off_amp / 20m)
echo "tone_off_db = $&tone_off"

* atest against det over the same window
meas tran det_avg avg v(xdut.det) from=$&t_read to=$&t_stop > /dev/null
meas tran atest_avg avg v(atest) from=$&t_read to=$&t_stop > /dev/null
let atest_error = 1000 * abs(atest_avg - det_avg)
echo "det_v = $&det_avg"
echo "atest_v = $&atest_avg"
echo "atest_error_mv = $&atest_error"
meas tran atest_before find v(atest) at=19u > /dev/null
echo "atest_off_v = $&atest_before"

* state of the if amplifier and the controls when the tester reads
let cm = (v(if_p) + v(if_n)) / 2
meas tran cm_avg avg cm from=$&t_read to=$&t_stop > /dev/null
meas tran offset avg vo from=$&t_read to=$&t_stop > /dev/null
meas tran det_en_v find v(det_en) at=$&t_read > /dev/null
meas tran tone_en_v find v(tone_en) at=$&t_read > /dev/null
let offset_mv = 1000 * offset
echo "if_cm_v = $&cm_avg"
echo "if_offset_mv = $&offset_mv"
echo "det_en_v = $&det_en_v"
echo "tone_en_v = $&tone_en_v"

* sdo just before each rising edge of sclk: the register after reset, then the word written
meas tran vdd_if_v find v(vdd_if) at=19u > /dev/null
let bit = 0
let word_reset = 0
let word_read = 0
repeat 8
  let t_first = 19.175u + bit * 100n
  let t_again = 125.175u + bit * 100n
  meas tran sdo_first find v(sdo) at=$&t_first > /dev/null
  meas tran sdo_again find v(sdo) at=$&t_again > /dev/null
  let word_reset = 2 * word_reset + (sdo_first gt vdd_if_v / 2)
  let word_read = 2 * word_read + (sdo_again gt vdd_if_v / 2)
  let bit = bit + 1
end
echo "sdo_after_reset = $&word_reset"
* 163 is 1010_0011
echo "sdo_readback = $&word_read"
.endc
.end
