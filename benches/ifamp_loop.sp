ifamp differential and common-mode loop gain
* the ota in the ifamp's own feedback network cell
* differential loop broken at both outputs, CMFB loop at its sense node, each by a Middlebrook
* probe (series voltage and shunt current injection)

* 10 Tohm from every node to ground lets the operating point converge at slow_cold, where the
* pseudo-resistor midpoints are otherwise floating. It is far above every impedance in the loop.
.option rshunt=1e13

* supplies and bias cell
vdd vdd_if 0 {vdd_if}
vcc vcc 0 {vdd}
xbiascell ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85

* mixer output impedance
vmix mix 0 {vdd-0.1}
rmp mix ifm_p 60
rmn mix ifm_n 60

* the amplifier's own cells, precharge and output short released
xnet ifm_p ifm_n tone_in gp gn fb_p fb_n ref 0 vdd_if 0 vdd_if ibias vdd_if 0 ifamp_fb
xota gp gn ref 0 vdd_if ibias cm_in oa_p oa_n cm_out vdd_if 0 ota

* probes: v(fb) = v(oa) + injected voltage
vprp fb_p oa_p dc 0 ac 1
vprn fb_n oa_n dc 0 ac 1 180
iinp 0 fb_p dc 0 ac 0
iinn 0 fb_n dc 0 ac 0 180
vprc cm_in cm_out dc 0 ac 0
iinc 0 cm_in dc 0 ac 0

* tone switch off, as in normal operation
xsw tone tone_in 0 vdd_if 0 test_switch
rtone tone 0 50

* load
rload fb_p fb_n 10k
cloadp fb_p 0 2p
cloadn fb_n 0 2p

* input bias at the gate level where the amplifier settles. The pseudo-resistors cannot fix the
* gates in an operating point against gate leakage, so ideal 1 GH chokes hold them at the servo's
* target tap plus an offset, and the control section searches the offset at which the chokes carry
* nothing, which is the amplifier's own settled state. Above 1 kHz the chokes are open next to the
* pseudo-resistors.
erefl refl_copy 0 xnet.refl 0 1
vhold hold refl_copy dc 0
lbp hold gp 1g
lbn hold gn 1g
.nodeset v(xnet.pr1)=0.6 v(xnet.pr2)=0.6

.control
set num_threads=1
save oa_p oa_n fb_p fb_n cm_in cm_out vprp#branch vprn#branch vprc#branch gp gn xnet.refl vhold#branch
save @n.xota.xxm5.nsg13_lv_nmos[vds] @n.xota.xxm5.nsg13_lv_nmos[vdss]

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
let hold_pa = 1e12 * i(vhold)
let gate_cm = (v(gp) + v(gn)) / 2
let refl = v(xnet.refl)
echo "gate_cm_v = $&gate_cm"
echo "servo_target_v = $&refl"
echo "hold_current_pa = $&hold_pa"

* input pair tail sink against its saturation voltage
let tail_vds = @n.xota.xxm5.nsg13_lv_nmos[vds]
let tail_vdsat = @n.xota.xxm5.nsg13_lv_nmos[vdss]
let tail_margin = 1000 * (tail_vds - tail_vdsat)
echo "tail_vds_v = $&tail_vds"
echo "tail_vdsat_v = $&tail_vdsat"
echo "tail_margin_mv = $&tail_margin"

* the loop gain runs at the settled level; the search's plots go first, so that the four ac
* plots are ac1 to ac4
destroy all

* differential: voltage then current injection
ac dec 40 1e3 1e10
alter vprp acmag=0
alter vprn acmag=0
alter iinp acmag=1
alter iinn acmag=1
ac dec 40 1e3 1e10

* common mode: the CMFB loop is broken at its sense node
alter iinp acmag=0
alter iinn acmag=0
alter vprc acmag=1
ac dec 40 1e3 1e10
alter vprc acmag=0
alter iinc acmag=1
ac dec 40 1e3 1e10

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tvd = -(ac1.v(oa_p) - ac1.v(oa_n)) / (ac1.v(fb_p) - ac1.v(fb_n))
let iod = -(ac2.vprp#branch - ac2.vprn#branch)
let tid = -iod / (iod + 2)
let td = (tvd * tid - 1) / (tvd + tid + 2)
let tvc = -ac3.v(cm_out) / ac3.v(cm_in)
let ioc = -ac4.vprc#branch
let tic = -ioc / (ioc + 1)
let tc = (tvc * tic - 1) / (tvc + tic + 2)
let tddb = db(td)
let tdph = 180 / pi * cph(td)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)

* loop gains for the datasheet's plot, in the run folder
wrdata loop_gain.txt tddb tdph tcdb tcph

meas ac ugf_d when tddb=0 fall=1
meas ac ph_d find tdph when tddb=0 fall=1
meas ac t2m_db find tddb at=2e6
meas ac ugf_c when tcdb=0 fall=1
meas ac ph_c find tcph when tcdb=0 fall=1
meas ac tc_low find tcdb at=1e4

* continuous phase can start a turn away from zero
let pm = 180 + ph_d
let cmfb_pm = 180 + ph_c
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
while cmfb_pm > 180
  let cmfb_pm = cmfb_pm - 360
end
while cmfb_pm < -180
  let cmfb_pm = cmfb_pm + 360
end
let ugf_mhz = ugf_d / 1e6
let cm_ugf_mhz = ugf_c / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_2mhz_db = $&t2m_db"
echo "cmfb_pm_deg = $&cmfb_pm"
echo "cmfb_ugf_mhz = $&cm_ugf_mhz"
echo "cmfb_dc_db = $&tc_low"
.endc
.end
