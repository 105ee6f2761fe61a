v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 -300 880 -300 {lab=vdd_if}
N -320 300 880 300 {lab=gnd}
N -300 -100 -100 -100 {lab=ifm_p}
N -300 -80 -100 -80 {lab=ifm_n}
N -300 -40 -100 -40 {lab=tone_in}
N 100 -100 300 -100 {lab=gp}
N 100 -80 300 -80 {lab=gn}
N 100 -20 200 -20 {lab=ref}
N 200 -20 200 -40 {lab=ref}
N 200 -40 300 -40 {lab=ref}
N 500 -100 800 -100 {lab=if_p}
N 500 -80 800 -80 {lab=if_n}
N 600 -80 600 200 {lab=if_n}
N 600 200 160 200 {lab=if_n}
N 160 200 160 40 {lab=if_n}
N 160 40 100 40 {lab=if_n}
N 640 -100 640 220 {lab=if_p}
N 640 220 140 220 {lab=if_p}
N 140 220 140 60 {lab=if_p}
N 140 60 100 60 {lab=if_p}
N 500 0 540 0 {lab=cm}
N 540 0 540 20 {lab=cm}
N 540 20 500 20 {lab=cm}
N 400 -160 400 -300 {lab=vdd_if}
N 0 -160 0 -300 {lab=vdd_if}
N 0 160 0 300 {lab=gnd}
N -300 120 -100 120 {lab=ibias}
N -320 400 880 400 {lab=vdd_if}
N -320 900 880 900 {lab=gnd}
N -300 650 -220 650 {lab=vcc_ok}
N -200 560 -220 560 {lab=vcc_ok}
N -220 560 -220 740 {lab=vcc_ok}
N -220 740 -200 740 {lab=vcc_ok}
N -160 530 -160 400 {lab=vdd_if}
N -160 560 -140 560 {lab=vdd_if}
N -140 560 -140 530 {lab=vdd_if}
N -140 530 -160 530 {lab=vdd_if}
N -160 770 -160 900 {lab=gnd}
N -160 740 -140 740 {lab=gnd}
N -140 740 -140 770 {lab=gnd}
N -140 770 -160 770 {lab=gnd}
N -160 590 -160 710 {lab=ok_b}
N -160 650 -80 650 {lab=ok_b}
N -80 650 -80 740 {lab=ok_b}
N -80 740 -40 740 {lab=ok_b}
N 0 770 0 900 {lab=gnd}
N 0 740 20 740 {lab=gnd}
N 20 740 20 770 {lab=gnd}
N 20 770 0 770 {lab=gnd}
N 0 530 0 400 {lab=vdd_if}
N 0 560 -20 560 {lab=vdd_if}
N -20 560 -20 530 {lab=vdd_if}
N -20 530 0 530 {lab=vdd_if}
N 0 590 0 710 {lab=ramp}
N 0 650 80 650 {lab=ramp}
N 80 650 80 670 {lab=ramp}
N 80 730 80 900 {lab=gnd}
N 220 530 220 400 {lab=vdd_if}
N 220 560 240 560 {lab=vdd_if}
N 240 560 240 530 {lab=vdd_if}
N 240 530 220 530 {lab=vdd_if}
N 40 560 180 560 {lab=pbias}
N 160 560 160 610 {lab=pbias}
N 160 610 220 610 {lab=pbias}
N 220 590 220 710 {lab=pbias}
N 220 770 220 900 {lab=gnd}
N 220 740 240 740 {lab=gnd}
N 240 740 240 770 {lab=gnd}
N 240 770 220 770 {lab=gnd}
N 400 530 400 400 {lab=vdd_if}
N 400 560 420 560 {lab=vdd_if}
N 420 560 420 530 {lab=vdd_if}
N 420 530 400 530 {lab=vdd_if}
N 400 770 400 900 {lab=gnd}
N 400 740 420 740 {lab=gnd}
N 420 740 420 770 {lab=gnd}
N 420 770 400 770 {lab=gnd}
N 360 560 340 560 {lab=ramp}
N 340 560 340 740 {lab=ramp}
N 340 740 360 740 {lab=ramp}
N 300 650 340 650 {lab=ramp}
N 400 590 400 710 {lab=pre_raw}
N 400 650 520 650 {lab=pre_raw}
N 580 530 580 400 {lab=vdd_if}
N 580 560 600 560 {lab=vdd_if}
N 600 560 600 530 {lab=vdd_if}
N 600 530 580 530 {lab=vdd_if}
N 580 770 580 900 {lab=gnd}
N 580 740 600 740 {lab=gnd}
N 600 740 600 770 {lab=gnd}
N 600 770 580 770 {lab=gnd}
N 540 560 520 560 {lab=pre_raw}
N 520 560 520 740 {lab=pre_raw}
N 520 740 540 740 {lab=pre_raw}
N 580 590 580 710 {lab=pre_b}
N 580 650 700 650 {lab=pre_b}
N 760 530 760 400 {lab=vdd_if}
N 760 560 780 560 {lab=vdd_if}
N 780 560 780 530 {lab=vdd_if}
N 780 530 760 530 {lab=vdd_if}
N 760 770 760 900 {lab=gnd}
N 760 740 780 740 {lab=gnd}
N 780 740 780 770 {lab=gnd}
N 780 770 760 770 {lab=gnd}
N 720 560 700 560 {lab=pre_b}
N 700 560 700 740 {lab=pre_b}
N 700 740 720 740 {lab=pre_b}
N 760 590 760 710 {lab=pre}
N 760 650 860 650 {lab=pre}
N -320 1000 880 1000 {lab=vdd_if}
N -320 1500 880 1500 {lab=gnd}
N 400 1130 400 1000 {lab=vdd_if}
N 400 1160 420 1160 {lab=vdd_if}
N 420 1160 420 1130 {lab=vdd_if}
N 420 1130 400 1130 {lab=vdd_if}
N 400 1370 400 1500 {lab=gnd}
N 400 1340 420 1340 {lab=gnd}
N 420 1340 420 1370 {lab=gnd}
N 420 1370 400 1370 {lab=gnd}
N 360 1160 340 1160 {lab=ramp}
N 340 1160 340 1340 {lab=ramp}
N 340 1340 360 1340 {lab=ramp}
N 300 1250 340 1250 {lab=ramp}
N 400 1190 400 1310 {lab=hold_raw}
N 400 1250 520 1250 {lab=hold_raw}
N 580 1130 580 1000 {lab=vdd_if}
N 580 1160 600 1160 {lab=vdd_if}
N 600 1160 600 1130 {lab=vdd_if}
N 600 1130 580 1130 {lab=vdd_if}
N 580 1370 580 1500 {lab=gnd}
N 580 1340 600 1340 {lab=gnd}
N 600 1340 600 1370 {lab=gnd}
N 600 1370 580 1370 {lab=gnd}
N 540 1160 520 1160 {lab=hold_raw}
N 520 1160 520 1340 {lab=hold_raw}
N 520 1340 540 1340 {lab=hold_raw}
N 580 1190 580 1310 {lab=hold_b}
N 580 1250 700 1250 {lab=hold_b}
N 760 1130 760 1000 {lab=vdd_if}
N 760 1160 780 1160 {lab=vdd_if}
N 780 1160 780 1130 {lab=vdd_if}
N 780 1130 760 1130 {lab=vdd_if}
N 760 1370 760 1500 {lab=gnd}
N 760 1340 780 1340 {lab=gnd}
N 780 1340 780 1370 {lab=gnd}
N 780 1370 760 1370 {lab=gnd}
N 720 1160 700 1160 {lab=hold_b}
N 700 1160 700 1340 {lab=hold_b}
N 700 1340 720 1340 {lab=hold_b}
N 760 1190 760 1310 {lab=hold}
N 760 1250 860 1250 {lab=hold}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=ifm_p}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=ifm_n}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=tone_in}
C {opin.sym} 800 -100 0 0 {name=p4 lab=if_p}
C {opin.sym} 800 -80 0 0 {name=p5 lab=if_n}
C {ipin.sym} -300 650 0 0 {name=p6 lab=vcc_ok}
C {iopin.sym} -320 -300 0 1 {name=p7 lab=vdd_if}
C {iopin.sym} -320 300 0 1 {name=p8 lab=gnd}
C {iopin.sym} -300 120 0 1 {name=p9 lab=ibias}
C {lab_pin.sym} -320 400 0 0 {name=l1 lab=vdd_if}
C {lab_pin.sym} -320 900 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} -320 1000 0 0 {name=l3 lab=vdd_if}
C {lab_pin.sym} -320 1500 0 0 {name=l4 lab=gnd}
C {ifamp_fb.sym} 0 0 0 0 {name=xnet}
T {feedback network: Cin/Cf = 5, pseudo-resistors
with their gate CM servo, precharge and output short} -60 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=pre}
C {lab_pin.sym} -100 40 0 0 {name=l6 lab=pre_b}
C {lab_pin.sym} -100 80 0 0 {name=l7 lab=hold}
C {lab_pin.sym} -100 100 0 0 {name=l8 lab=hold_b}
C {ota.sym} 400 -40 0 0 {name=xota}
T {two-stage Miller OTA with CMFB} 420 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 300 20 0 0 {name=l10 lab=hold_b}
C {lab_pin.sym} 300 40 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 400 80 0 1 {name=l12 lab=gnd}
C {lab_wire.sym} 540 10 0 1 {name=l13 lab=cm}
C {lab_wire.sym} 200 -100 0 0 {name=l14 lab=gp}
C {lab_wire.sym} 200 -80 0 0 {name=l15 lab=gn}
C {lab_wire.sym} 250 -40 0 0 {name=l16 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 560 0 0 {name=XM13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 740 0 0 {name=XM12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {vcc_ok inverter} -270 820 0 0 0.2 0.2 {}
C {lab_wire.sym} -120 650 0 0 {name=l17 lab=ok_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 740 0 0 {name=XM14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {ramp reset while
vcc_ok is low} -60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 560 0 1 {name=XM17 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {ramp source 0.5 uA} -100 440 0 0 0.2 0.2 {}
C {lab_wire.sym} 40 650 0 0 {name=l18 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 80 700 0 0 {name=XC8 model=cap_cmim w=78e-6 l=78e-6 m=1 spiceprefix=X}
T {9 pF: about 5 us
to the first trip} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=XM16 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {ramp mirror diode} 120 440 0 0 0.2 0.2 {}
C {lab_wire.sym} 220 650 0 0 {name=l19 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 740 0 0 {name=XM15 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 180 740 0 0 {name=l20 lab=ibias}
T {ramp current
1/40 of ibias} 250 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 650 0 0 {name=l21 lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 560 0 0 {name=XM19 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 740 0 0 {name=XM18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {low-trip inverter:
inputs released first} 330 430 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 650 0 0 {name=l22 lab=pre_raw}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 560 0 0 {name=XM21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 740 0 0 {name=XM20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 640 650 0 0 {name=l23 lab=pre_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 560 0 0 {name=XM23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 740 0 0 {name=XM22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {buffers} 620 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 650 0 1 {name=l24 lab=pre}
C {lab_pin.sym} 300 1250 0 0 {name=l25 lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1160 0 0 {name=XM25 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1340 0 0 {name=XM24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {high-trip inverter:
outputs released later} 120 1170 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 1250 0 0 {name=l26 lab=hold_raw}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1160 0 0 {name=XM27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1340 0 0 {name=XM26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 640 1250 0 0 {name=l27 lab=hold_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1160 0 0 {name=XM29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1340 0 0 {name=XM28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {buffers} 620 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1250 0 1 {name=l28 lab=hold}
