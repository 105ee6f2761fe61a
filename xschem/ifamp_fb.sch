v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -900 1700 -900 {lab=vdd_if}
N -1000 -20 1700 -20 {lab=gnd}
N -1000 80 1700 80 {lab=vdd_if}
N -1000 960 1700 960 {lab=gnd}
N -830 -200 500 -200 {lab=gp}
N -500 -200 -500 -700 {lab=gp}
N -500 -300 -30 -300 {lab=gp}
N 30 -300 600 -300 {lab=fb_n}
N -500 -400 -230 -400 {lab=gp}
N -170 -400 170 -400 {lab=pr1}
N 230 -400 400 -400 {lab=fb_n}
N 400 -400 400 -300 {lab=fb_n}
N -200 -400 -200 -380 {lab=pr1}
N -200 -380 -170 -380 {lab=pr1}
N -170 -380 -170 -400 {lab=pr1}
N 200 -400 200 -380 {lab=fb_n}
N 200 -380 230 -380 {lab=fb_n}
N 230 -380 230 -400 {lab=fb_n}
N -200 -730 -200 -900 {lab=vdd_if}
N -200 -670 -200 -440 {lab=fg_p}
N -200 -610 -100 -610 {lab=fg_p}
N -100 -610 -100 -590 {lab=fg_p}
N -100 -530 -100 -510 {lab=gnd}
N -100 -560 -80 -560 {lab=gnd}
N -80 -560 -80 -530 {lab=gnd}
N -80 -530 -100 -530 {lab=gnd}
N -500 -700 -240 -700 {lab=gp}
N 200 -730 200 -900 {lab=vdd_if}
N 200 -670 200 -440 {lab=fm_p}
N 200 -610 300 -610 {lab=fm_p}
N 300 -610 300 -590 {lab=fm_p}
N 300 -530 300 -510 {lab=gnd}
N 300 -560 320 -560 {lab=gnd}
N 320 -560 320 -530 {lab=gnd}
N 320 -530 300 -530 {lab=gnd}
N 0 -400 0 -700 {lab=pr1}
N 0 -700 160 -700 {lab=pr1}
N -600 -270 -600 -200 {lab=gp}
N -780 -270 -780 -200 {lab=gp}
N -780 -330 -780 -360 {lab=ref}
N -780 -360 -600 -360 {lab=ref}
N -600 -360 -600 -330 {lab=ref}
N -300 -160 -300 -200 {lab=gp}
N -300 -100 -380 -100 {lab=tone_in}
N -150 -160 -150 -200 {lab=gp}
N -150 -100 -150 -20 {lab=gnd}
N 580 -300 580 -270 {lab=fb_n}
N 580 -210 580 -20 {lab=gnd}
N -830 780 500 780 {lab=gn}
N -500 780 -500 280 {lab=gn}
N -500 680 -30 680 {lab=gn}
N 30 680 600 680 {lab=fb_p}
N -500 580 -230 580 {lab=gn}
N -170 580 170 580 {lab=pr2}
N 230 580 400 580 {lab=fb_p}
N 400 580 400 680 {lab=fb_p}
N -200 580 -200 600 {lab=pr2}
N -200 600 -170 600 {lab=pr2}
N -170 600 -170 580 {lab=pr2}
N 200 580 200 600 {lab=fb_p}
N 200 600 230 600 {lab=fb_p}
N 230 600 230 580 {lab=fb_p}
N -200 250 -200 80 {lab=vdd_if}
N -200 310 -200 540 {lab=fg_n}
N -200 370 -100 370 {lab=fg_n}
N -100 370 -100 390 {lab=fg_n}
N -100 450 -100 470 {lab=gnd}
N -100 420 -80 420 {lab=gnd}
N -80 420 -80 450 {lab=gnd}
N -80 450 -100 450 {lab=gnd}
N -500 280 -240 280 {lab=gn}
N 200 250 200 80 {lab=vdd_if}
N 200 310 200 540 {lab=fm_n}
N 200 370 300 370 {lab=fm_n}
N 300 370 300 390 {lab=fm_n}
N 300 450 300 470 {lab=gnd}
N 300 420 320 420 {lab=gnd}
N 320 420 320 450 {lab=gnd}
N 320 450 300 450 {lab=gnd}
N 0 580 0 280 {lab=pr2}
N 0 280 160 280 {lab=pr2}
N -600 710 -600 780 {lab=gn}
N -780 710 -780 780 {lab=gn}
N -780 650 -780 620 {lab=ref}
N -780 620 -600 620 {lab=ref}
N -600 620 -600 650 {lab=ref}
N -300 820 -300 780 {lab=gn}
N -300 880 -300 960 {lab=gnd}
N -150 820 -150 780 {lab=gn}
N -150 880 -150 960 {lab=gnd}
N 580 680 580 710 {lab=fb_p}
N 580 770 580 960 {lab=gnd}
N 940 -530 940 -900 {lab=vdd_if}
N 940 -500 960 -500 {lab=vdd_if}
N 960 -500 960 -530 {lab=vdd_if}
N 960 -530 940 -530 {lab=vdd_if}
N 900 -500 880 -500 {lab=sa}
N 880 -500 880 -440 {lab=sa}
N 880 -440 940 -440 {lab=sa}
N 940 -470 940 -230 {lab=sa}
N 1100 -530 1100 -900 {lab=vdd_if}
N 1100 -500 1080 -500 {lab=vdd_if}
N 1080 -500 1080 -530 {lab=vdd_if}
N 1080 -530 1100 -530 {lab=vdd_if}
N 1140 -500 1240 -500 {lab=sb}
N 1160 -500 1160 -440 {lab=sb}
N 1160 -440 1100 -440 {lab=sb}
N 1100 -470 1100 -230 {lab=sb}
N 1280 -530 1280 -900 {lab=vdd_if}
N 1280 -500 1300 -500 {lab=vdd_if}
N 1300 -500 1300 -530 {lab=vdd_if}
N 1300 -530 1280 -530 {lab=vdd_if}
N 1280 -470 1280 -200 {lab=vctl}
N 1280 -140 1280 -20 {lab=gnd}
N 1280 -300 1360 -300 {lab=vctl}
N 760 -230 760 -260 {lab=sa}
N 760 -260 940 -260 {lab=sa}
N 760 -170 760 -140 {lab=stail}
N 760 -140 1100 -140 {lab=stail}
N 1100 -140 1100 -170 {lab=stail}
N 940 -170 940 -140 {lab=stail}
N 1020 -140 1020 -90 {lab=stail}
N 1020 -30 1020 -20 {lab=gnd}
N 1020 -60 1040 -60 {lab=gnd}
N 1040 -60 1040 -30 {lab=gnd}
N 1040 -30 1020 -30 {lab=gnd}
N 700 -100 960 -100 {lab=ibias}
N 960 -100 960 -60 {lab=ibias}
N 960 -60 980 -60 {lab=ibias}
N 840 -90 840 -100 {lab=ibias}
N 800 -60 780 -60 {lab=ibias}
N 780 -60 780 -100 {lab=ibias}
N 840 -30 840 -20 {lab=gnd}
N 840 -60 860 -60 {lab=gnd}
N 860 -60 860 -30 {lab=gnd}
N 860 -30 840 -30 {lab=gnd}
N 900 170 900 80 {lab=vdd_if}
N 900 230 900 290 {lab=ref}
N 900 260 800 260 {lab=ref}
N 800 260 800 370 {lab=ref}
N 800 260 700 260 {lab=ref}
N 800 430 800 960 {lab=gnd}
N 900 350 900 410 {lab=refl}
N 900 380 960 380 {lab=refl}
N 900 470 900 960 {lab=gnd}
N 1200 370 1200 340 {lab=fb_p}
N 1200 340 1460 340 {lab=fb_p}
N 1310 370 1310 340 {lab=fb_p}
N 1200 430 1200 460 {lab=fb_n}
N 1200 460 1460 460 {lab=fb_n}
N 1310 430 1310 460 {lab=fb_n}
C {ipin.sym} -890 -200 0 0 {name=p1 lab=ifm_p}
C {ipin.sym} -890 780 0 0 {name=p2 lab=ifm_n}
C {ipin.sym} -380 -100 0 0 {name=p3 lab=tone_in}
C {opin.sym} 500 -200 0 0 {name=p4 lab=gp}
C {opin.sym} 500 780 0 0 {name=p5 lab=gn}
C {ipin.sym} 1460 340 0 1 {name=p6 lab=fb_p}
C {ipin.sym} 1460 460 0 1 {name=p7 lab=fb_n}
C {opin.sym} 700 260 0 1 {name=p8 lab=ref}
C {ipin.sym} -560 -300 0 1 {name=p9 lab=pre}
C {ipin.sym} -740 -300 0 1 {name=p10 lab=pre_b}
C {ipin.sym} 1160 400 0 0 {name=p11 lab=hold}
C {ipin.sym} 1350 400 0 1 {name=p12 lab=hold_b}
C {ipin.sym} 700 -100 0 0 {name=p13 lab=ibias}
C {iopin.sym} -1000 -900 0 1 {name=p14 lab=vdd_if}
C {iopin.sym} -1000 960 0 1 {name=p15 lab=gnd}
C {lab_pin.sym} -1000 -20 0 0 {name=l1 lab=gnd}
C {lab_pin.sym} -1000 80 0 0 {name=l2 lab=vdd_if}
C {lab_pin.sym} 600 -300 0 1 {name=l3 lab=fb_n}
C {lab_pin.sym} 600 680 0 1 {name=l4 lab=fb_p}
C {lab_wire.sym} -100 -400 0 0 {name=l5 lab=pr1}
C {lab_wire.sym} -100 580 0 0 {name=l6 lab=pr2}
C {lab_wire.sym} -200 -500 0 0 {name=l7 lab=fg_p}
C {lab_wire.sym} 200 -500 0 0 {name=l8 lab=fm_p}
C {lab_wire.sym} -200 480 0 0 {name=l9 lab=fg_n}
C {lab_wire.sym} 200 480 0 0 {name=l10 lab=fm_n}
C {lab_wire.sym} -690 -360 0 0 {name=l11 lab=ref}
C {lab_wire.sym} -690 620 0 0 {name=l12 lab=ref}
C {lab_wire.sym} 940 -350 0 0 {name=l13 lab=sa}
C {lab_wire.sym} 1100 -350 0 1 {name=l14 lab=sb}
C {lab_wire.sym} 860 -140 0 0 {name=l15 lab=stail}
C {lab_pin.sym} 1360 -300 0 1 {name=l16 lab=vctl}
C {lab_pin.sym} 960 380 0 1 {name=l17 lab=refl}
C {sg13g2_pr/cap_cmim.sym} -860 -200 3 0 {name=XC2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {Cin 1 pF} -880 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -300 2 0 {name=XM6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -600 -300 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -300 0 1 {name=XM7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -780 -300 0 0 {name=l19 lab=vdd_if}
T {input precharge to
ref while pre is high} -800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 3 0 {name=XC4 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
T {Cf 0.2 pF:
gain Cin/Cf = 5} 40 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -420 1 0 {name=XM2 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 1 0 {name=XM3 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {pseudo-R, two in series so each sees half the output swing; each gate sits one
follower drop below its drain, which carries the gate leakage at tens of mV} -470 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -700 0 0 {name=XM30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -200 -700 0 1 {name=l20 lab=gnd}
T {follower: 0.21 V drop at
80 nA matches the pseudo-R
Vsg for 30 pA, tracks by corner} -480 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -560 0 0 {name=XM34 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -140 -560 0 0 {name=l21 lab=vctl}
C {lab_pin.sym} -100 -510 0 0 {name=l22 lab=gnd}
T {follower sink: 80 nA near
vctl 0.3 V, weak so the servo
sits near its balance} -480 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -700 0 0 {name=XM31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 200 -700 0 1 {name=l23 lab=gnd}
T {follower of the
pseudo-R midpoint} 20 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -560 0 0 {name=XM35 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 260 -560 0 0 {name=l24 lab=vctl}
C {lab_pin.sym} 300 -510 0 0 {name=l25 lab=gnd}
T {follower sink} 330 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -130 2 0 {name=XC6 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
T {tone injection 0.2 pF:
tone gain 0 dB} -470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 -130 0 0 {name=XCW1 model=cparasitic C=5f spiceprefix=X}
T {wire load} -135 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 580 -240 0 0 {name=XCW4 model=cparasitic C=20f spiceprefix=X}
T {wire load} 595 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -860 780 3 0 {name=XC3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {Cin half} -880 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 680 2 0 {name=XM8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -600 680 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} -560 680 0 1 {name=l27 lab=pre}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 680 0 1 {name=XM9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -780 680 0 0 {name=l28 lab=vdd_if}
C {lab_pin.sym} -740 680 0 1 {name=l29 lab=pre_b}
T {input precharge half} -800 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 680 3 0 {name=XC5 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
T {Cf half} 40 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 560 1 0 {name=XM4 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 1 0 {name=XM5 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {pseudo-R half} -470 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 280 0 0 {name=XM32 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -200 280 0 1 {name=l30 lab=gnd}
T {follower half} -480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 420 0 0 {name=XM36 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -140 420 0 0 {name=l31 lab=vctl}
C {lab_pin.sym} -100 470 0 0 {name=l32 lab=gnd}
T {follower sink half} -480 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 280 0 0 {name=XM33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 200 280 0 1 {name=l33 lab=gnd}
T {follower half,
midpoint} 20 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 420 0 0 {name=XM37 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 260 420 0 0 {name=l34 lab=vctl}
C {lab_pin.sym} 300 470 0 0 {name=l35 lab=gnd}
T {follower sink half} 330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 850 2 0 {name=XC7 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
T {dummy of the tone
cap for balance} -470 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 850 0 0 {name=XCW2 model=cparasitic C=5f spiceprefix=X}
T {wire load} -135 885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 580 740 0 0 {name=XCW3 model=cparasitic C=20f spiceprefix=X}
T {wire load} 595 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=XM42 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -500 0 1 {name=XM43 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {diode loads: low gain
keeps the servo one-pole} 900 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -500 0 0 {name=XM44 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {mirror into the gain resistor:
more follower current as
the gates fall} 1320 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1280 -170 0 0 {name=XR31 w=1e-6 l=730e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {1M: servo gain about 8 at
the sink gates, its pole far
above the servo's crossover.
The ceiling, tail current
times 1M, is about 0.96 V at ss
and -20 C, where 500k left the
servo saturated} 1430 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 0 {name=XM39 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 720 -200 0 0 {name=l36 lab=gp}
C {lab_pin.sym} 760 -200 0 1 {name=l37 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -200 0 0 {name=XM40 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 900 -200 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 940 -200 0 1 {name=l39 lab=gnd}
T {gate CM sense: small
area keeps its own leakage
at 2.5 % of the pair} 690 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -200 0 1 {name=XM41 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1140 -200 0 1 {name=l40 lab=refl}
C {lab_pin.sym} 1100 -200 0 0 {name=l41 lab=gnd}
T {servo reference side,
width of both halves} 1120 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -60 0 0 {name=XM1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
T {ibias diode: 20 uA,
about 0.29 V, wide so
that every mirror runs
at a low Vdsat} 690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=XM38 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {servo tail 1/16
of ibias, 1.25 uA} 1110 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=XR1 w=1e-6 l=73e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {ref divider
100k, 6 uA} 1000 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 320 0 0 {name=XR2 w=1e-6 l=5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {tap: refl 41 mV below ref sets the
pseudo-R drop, lower costs CMFB
margin at slow_cold} 1000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 440 0 0 {name=XR30 w=1e-6 l=68e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {rest of the
lower half} 915 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=XC1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {ref decoupling
2 pF} 680 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=XM10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1200 400 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 400 2 0 {name=XM11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1310 400 0 0 {name=l43 lab=vdd_if}
T {output short during hold: low R
against stage 2 offset at slow_cold} 1150 500 0 0 0.2 0.2 {}
