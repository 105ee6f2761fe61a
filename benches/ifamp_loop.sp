ifamp differential and common-mode loop gain
* the feedback network of ifamp is rebuilt around its ota from the same kit devices
* differential loop broken at both outputs, CMFB loop at its sense node, each by a Middlebrook
* probe (series voltage and shunt current injection)

* 10 Tohm from every node to ground lets the operating point converge at slow_cold, where the
* pseudo-resistor midpoints are otherwise floating. It is far above every impedance in the loop.
.option rshunt=1e13

* supplies, bias cell and the ibias diode of ifamp
vdd vdd_if 0 {vdd_if}
vcc vcc 0 {vdd}
xbiascell ib_lna ib_trip ib_loamp ib_mix ib_det ibias vcc vdd_if 0 bias
vlna ib_lna 0 0.85
vtrip ib_trip 0 0.85
vloamp ib_loamp 0 0.85
vmixb ib_mix 0 0.85
vdet ib_det 0 0.85
xdiode ibias ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference divider as in ifamp
xr1 vdd_if ref 0 rhigh w=1e-6 l=73e-6 m=1 b=0
xr2 ref refl 0 rhigh w=1e-6 l=5e-6 m=1 b=0
xr30 refl 0 0 rhigh w=1e-6 l=68e-6 m=1 b=0
xcr ref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* mixer output impedance
vmix mix 0 {vdd-0.1}
rmp mix ifm_p 60
rmn mix ifm_n 60

* amplifier under test, hold released
xota gp gn ref 0 vdd_if ibias cm_in oa_p oa_n cm_out vdd_if 0 ota

* probes: v(fb) = v(oa) + injected voltage
vprp fb_p oa_p dc 0 ac 1
vprn fb_n oa_n dc 0 ac 1 180
iinp 0 fb_p dc 0 ac 0
iinn 0 fb_n dc 0 ac 0 180
vprc cm_in cm_out dc 0 ac 0
iinc 0 cm_in dc 0 ac 0

* feedback network
xcip ifm_p gp cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcin ifm_n gn cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcfp gp fb_n cap_cmim w=11.55e-6 l=11.55e-6 m=1
xcfn gn fb_p cap_cmim w=11.55e-6 l=11.55e-6 m=1
xrp1 gp xfg_p pr1 pr1 sg13_lv_pmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrp2 pr1 xfm_p fb_n fb_n sg13_lv_pmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrn1 gn xfg_n pr2 pr2 sg13_lv_pmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrn2 pr2 xfm_n fb_p fb_p sg13_lv_pmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp1 vdd_if gp xfg_p 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfp2 vdd_if pr1 xfm_p 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfn1 vdd_if gn xfg_n 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfn2 vdd_if pr2 xfm_n 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkp1 xfg_p xvctl 0 0 sg13_lv_nmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkp2 xfm_p xvctl 0 0 sg13_lv_nmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkn1 xfg_n xvctl 0 0 sg13_lv_nmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkn2 xfm_n xvctl 0 0 sg13_lv_nmos w=0.15u l=6u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xst xstail ibias 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp xsa gp xstail 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsn xsa gn xstail 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsr xsb refl xstail 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xla xsa xsa vdd_if vdd_if sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb xsb xsb vdd_if vdd_if sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlm xvctl xsb vdd_if vdd_if sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrc xvctl 0 0 rhigh w=1e-6 l=365e-6 m=1 b=0
xsp1 gp 0 ref 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 gp vdd_if ref vdd_if sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 gn 0 ref 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 gn vdd_if ref vdd_if sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso1 fb_p 0 fb_n 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xso2 fb_p vdd_if fb_n vdd_if sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xct tone_in gp cap_cmim w=11.55e-6 l=11.55e-6 m=1
xcd 0 gn cap_cmim w=11.55e-6 l=11.55e-6 m=1
xcwgp gp 0 cparasitic C=5f
xcwgn gn 0 cparasitic C=5f
xcwop fb_p 0 cparasitic C=20f
xcwon fb_n 0 cparasitic C=20f

* tone switch off, as in normal operation
xsw tone tone_in 0 vdd_if 0 test_switch
rtone tone 0 50

* load
rload fb_p fb_n 10k
cloadp fb_p 0 2p
cloadn fb_n 0 2p

* input bias held at refl, where the gate servo settles
* the pseudo-resistors cannot fix the inputs in an operating point against gate leakage, so ideal
* 1 GH chokes hold them at ref. Above 1 kHz they are open next to the pseudo-resistors.
lbp refl gp 1g
lbn refl gn 1g
.nodeset v(pr1)=0.6 v(pr2)=0.6

.control
set num_threads=1
save oa_p oa_n fb_p fb_n cm_in cm_out vprp#branch vprn#branch vprc#branch
op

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
