v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -880 -400 1460 -400 {lab=vdd}
N -880 400 1460 400 {lab=gnd}
N -200 -310 -200 -400 {lab=vdd}
N -200 -280 -220 -280 {lab=vdd}
N -220 -280 -220 -310 {lab=vdd}
N -220 -310 -200 -310 {lab=vdd}
N 200 -310 200 -400 {lab=vdd}
N 200 -280 220 -280 {lab=vdd}
N 220 -280 220 -310 {lab=vdd}
N 220 -310 200 -310 {lab=vdd}
N -160 -280 160 -280 {lab=cmg}
N 0 -280 0 -200 {lab=cmg}
N -90 -200 90 -200 {lab=cmg}
N -90 -140 -90 -200 {lab=cmg}
N 90 -140 90 -200 {lab=cmg}
N -200 -200 -150 -200 {lab=d1}
N 200 -200 150 -200 {lab=d2}
N -200 -140 -150 -140 {lab=d1}
N 200 -140 150 -140 {lab=d2}
N -200 -250 -200 30 {lab=d1}
N 200 -250 200 30 {lab=d2}
N -200 -70 80 -70 {lab=d1}
N -60 -10 200 -10 {lab=d2}
N -200 90 -200 150 {lab=x1}
N 200 90 200 150 {lab=x2}
N -260 180 -240 180 {lab=in_p}
N 240 180 260 180 {lab=in_n}
N -200 210 -200 240 {lab=tail}
N -200 240 200 240 {lab=tail}
N 200 240 200 210 {lab=tail}
N 0 240 0 290 {lab=tail}
N 0 350 0 400 {lab=gnd}
N 0 320 20 320 {lab=gnd}
N 20 320 20 350 {lab=gnd}
N 20 350 0 350 {lab=gnd}
N -200 -220 -380 -220 {lab=d1}
N -380 -220 -380 -280 {lab=d1}
N -380 -280 -400 -280 {lab=d1}
N -440 -310 -440 -400 {lab=vdd}
N -440 -280 -460 -280 {lab=vdd}
N -460 -280 -460 -310 {lab=vdd}
N -460 -310 -440 -310 {lab=vdd}
N -440 -250 -440 230 {lab=out_p}
N 200 -220 380 -220 {lab=d2}
N 380 -220 380 -280 {lab=d2}
N 380 -280 400 -280 {lab=d2}
N 440 -310 440 -400 {lab=vdd}
N 440 -280 460 -280 {lab=vdd}
N 460 -280 460 -310 {lab=vdd}
N 460 -310 440 -310 {lab=vdd}
N 440 -250 440 230 {lab=out_n}
N -200 -100 -230 -100 {lab=d1}
N -290 -100 -330 -100 {lab=zc1}
N -390 -100 -440 -100 {lab=out_p}
N 200 -100 230 -100 {lab=d2}
N 290 -100 330 -100 {lab=zc2}
N 390 -100 440 -100 {lab=out_n}
N -200 0 -340 0 {lab=d1}
N -340 0 -340 10 {lab=d1}
N -340 70 -340 400 {lab=gnd}
N 200 0 340 0 {lab=d2}
N 340 0 340 10 {lab=d2}
N 340 70 340 400 {lab=gnd}
N -440 290 -440 400 {lab=gnd}
N -440 260 -420 260 {lab=gnd}
N -420 260 -420 290 {lab=gnd}
N -420 290 -440 290 {lab=gnd}
N -620 290 -620 400 {lab=gnd}
N -620 260 -600 260 {lab=gnd}
N -600 260 -600 290 {lab=gnd}
N -600 290 -620 290 {lab=gnd}
N -620 230 -620 200 {lab=out_p}
N -620 200 -440 200 {lab=out_p}
N 440 290 440 400 {lab=gnd}
N 440 260 420 260 {lab=gnd}
N 420 260 420 290 {lab=gnd}
N 420 290 440 290 {lab=gnd}
N 620 290 620 400 {lab=gnd}
N 620 260 600 260 {lab=gnd}
N 600 260 600 290 {lab=gnd}
N 600 290 620 290 {lab=gnd}
N 620 230 620 200 {lab=out_n}
N 620 200 440 200 {lab=out_n}
N -440 60 -470 60 {lab=out_p}
N -530 60 -580 60 {lab=cm_out}
N -440 120 -470 120 {lab=out_p}
N -530 120 -560 120 {lab=cm_out}
N -560 120 -560 60 {lab=cm_out}
N 440 60 470 60 {lab=out_n}
N 530 60 580 60 {lab=cm_out}
N 440 120 470 120 {lab=out_n}
N 530 120 560 120 {lab=cm_out}
N 560 120 560 60 {lab=cm_out}
N -440 -40 -860 -40 {lab=out_p}
N -820 -40 -820 -10 {lab=out_p}
N -820 50 -820 400 {lab=gnd}
N 440 -40 760 -40 {lab=out_n}
N 720 -40 720 -10 {lab=out_n}
N 720 50 720 400 {lab=gnd}
N 880 -310 880 -400 {lab=vdd}
N 880 -280 860 -280 {lab=vdd}
N 860 -280 860 -310 {lab=vdd}
N 860 -310 880 -310 {lab=vdd}
N 1040 -310 1040 -400 {lab=vdd}
N 1040 -280 1060 -280 {lab=vdd}
N 1060 -280 1060 -310 {lab=vdd}
N 1060 -310 1040 -310 {lab=vdd}
N 920 -280 1000 -280 {lab=cpd}
N 960 -280 960 -230 {lab=cpd}
N 960 -230 1040 -230 {lab=cpd}
N 1040 -250 1040 150 {lab=cpd}
N 1160 -310 1160 -400 {lab=vdd}
N 1160 -280 1140 -280 {lab=vdd}
N 1140 -280 1140 -310 {lab=vdd}
N 1140 -310 1160 -310 {lab=vdd}
N 1200 -280 1220 -280 {lab=cpr}
N 1220 -280 1220 -230 {lab=cpr}
N 1220 -230 1160 -230 {lab=cpr}
N 1160 -250 1160 150 {lab=cpr}
N 880 -250 880 230 {lab=cmc}
N 840 260 840 200 {lab=cmc}
N 840 200 880 200 {lab=cmc}
N 880 290 880 400 {lab=gnd}
N 880 260 900 260 {lab=gnd}
N 900 260 900 290 {lab=gnd}
N 900 290 880 290 {lab=gnd}
N 880 0 820 0 {lab=cmc}
N 960 180 1000 180 {lab=cm_in}
N 1200 180 1240 180 {lab=ref}
N 1040 210 1040 240 {lab=ctail}
N 1040 240 1160 240 {lab=ctail}
N 1160 240 1160 210 {lab=ctail}
N 1100 240 1100 290 {lab=ctail}
N 1100 350 1100 400 {lab=gnd}
N 1100 320 1120 320 {lab=gnd}
N 1120 320 1120 350 {lab=gnd}
N 1120 350 1100 350 {lab=gnd}
N 1340 -330 1340 -400 {lab=vdd}
N 1340 -270 1340 -210 {lab=vbc}
N 1340 -150 1340 400 {lab=gnd}
N 1340 -240 1440 -240 {lab=vbc}
N 1440 -240 1440 -210 {lab=vbc}
N 1440 -150 1440 400 {lab=gnd}
C {ipin.sym} -260 180 0 0 {name=p1 lab=in_p}
C {ipin.sym} 260 180 0 1 {name=p2 lab=in_n}
C {ipin.sym} 1240 180 0 1 {name=p3 lab=ref}
C {ipin.sym} -100 -40 0 0 {name=p4 lab=hold}
C {ipin.sym} 120 -40 0 1 {name=p5 lab=hold_b}
C {ipin.sym} -40 320 0 0 {name=p6 lab=bias}
C {ipin.sym} 960 180 0 0 {name=p7 lab=cm_in}
C {opin.sym} -860 -40 0 1 {name=p8 lab=out_p}
C {opin.sym} 760 -40 0 0 {name=p9 lab=out_n}
C {opin.sym} -580 60 0 1 {name=p10 lab=cm_out}
C {iopin.sym} -880 -400 0 1 {name=p11 lab=vdd}
C {iopin.sym} -880 400 0 1 {name=p12 lab=gnd}
C {lab_wire.sym} -200 -170 0 0 {name=l1 lab=d1}
C {lab_wire.sym} 200 -170 0 1 {name=l2 lab=d2}
C {lab_wire.sym} 0 -240 0 0 {name=l3 lab=cmg}
C {lab_wire.sym} -200 120 0 0 {name=l4 lab=x1}
C {lab_wire.sym} 200 120 0 1 {name=l5 lab=x2}
C {lab_wire.sym} 0 270 0 0 {name=l6 lab=tail}
C {lab_wire.sym} -310 -100 0 0 {name=l7 lab=zc1}
C {lab_wire.sym} 310 -100 0 1 {name=l8 lab=zc2}
C {lab_wire.sym} 1040 50 0 0 {name=l9 lab=cpd}
C {lab_wire.sym} 1160 50 0 1 {name=l10 lab=cpr}
C {lab_wire.sym} 1100 270 0 0 {name=l11 lab=ctail}
C {lab_wire.sym} 1400 -240 0 0 {name=l12 lab=vbc}
C {lab_pin.sym} 820 0 0 0 {name=l13 lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -280 0 1 {name=XM3 l=1.5u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=117p ad=114p ps=643.4u pd=622.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -280 0 0 {name=XM4 l=1.5u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=117p ad=114p ps=643.4u pd=622.8u}
T {stage 1 loads, 0.53 mA: long L
for low gm and flicker, wide for
a low Vsg that leaves the cascode,
the pair and the tail in saturation
at 1.14 V and 85 C} -150 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -120 -200 3 0 {name=XR1 w=1e-6 l=73e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 120 -200 1 0 {name=XR2 w=1e-6 l=73e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {100k each: CM sense
of the stage 1 loads} -90 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -140 3 0 {name=XC6 model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -140 1 0 {name=XC7 model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
T {0.5 pF each: the load gates follow
the stage 1 CM at high frequency, which
keeps the input CM path through Cf weak
and the CMFB margin at ss and -20 C} -180 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -40 0 0 {name=XM19 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} -60 -40 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 2 0 {name=XM20 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 80 -40 0 0 {name=l15 lab=vdd}
T {stage 1 short during hold: low R
against stage 2 offset at slow_cold} -150 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 60 0 0 {name=XM21 l=0.25u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {lab_pin.sym} -200 60 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} -240 60 0 0 {name=l17 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 1 {name=XM22 l=0.25u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {lab_pin.sym} 200 60 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 240 60 0 1 {name=l19 lab=vbc}
T {cascodes: stage 1 gain,
the input pair's gds
is high at L 0.5u} -95 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 180 0 0 {name=XM1 l=0.45u w=200u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41.75p ad=38p ps=231.68u pd=206.08u}
C {lab_pin.sym} -200 180 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 180 0 1 {name=XM2 l=0.45u w=200u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41.75p ad=38p ps=231.68u pd=206.08u}
C {lab_pin.sym} 200 180 0 0 {name=l21 lab=gnd}
T {input pair: area for flicker at
1 MHz, wide for a low Vgs at the
0.6 V input CM, not shorter for
its offset} -95 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 320 0 0 {name=XM5 l=1u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=155p ad=152p ps=851u pd=830.4u}
T {tail: 50x ibias,
about 1.1 mA, wide for
a Vdsat under 0.17 V} 100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -280 0 1 {name=XM6 l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60p ad=57p ps=332u pd=311.4u}
T {stage 2, about 0.67 mA:
short L keeps the
Miller node light, wide
for a Vdsat well under the
0.36 V left at the output
peak at 1.14 V} -700 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -280 0 0 {name=XM7 l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=60p ad=57p ps=332u pd=311.4u}
T {stage 2 half} 540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 -100 1 0 {name=XCC1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -360 -100 1 0 {name=XRZ1 w=2e-6 l=3.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Miller cap 1.1 pF: loop
crossover above 60 MHz} -430 -175 0 0 0.2 0.2 {}
T {nulling R 470 ohm:
zero near the output pole} -430 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -100 3 0 {name=XCC2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 360 -100 3 0 {name=XRZ2 w=2e-6 l=3.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Miller cap and
nulling R, half} 250 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -340 40 0 0 {name=XCW3 model=cparasitic C=10f spiceprefix=X}
T {wire load} -325 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 40 0 0 {name=XCW4 model=cparasitic C=10f spiceprefix=X}
T {wire load} 355 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 260 0 0 {name=XM8 l=1u w=144u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30.06p ad=27.36p ps=168.68u pd=150.08u}
C {lab_pin.sym} -480 260 0 0 {name=l22 lab=bias}
T {fixed sink
0.22 mA} -590 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 260 0 0 {name=XM10 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} -660 260 0 0 {name=l23 lab=cmc}
T {CMFB sink, 8x XM15,
about 0.5 mA: short L
keeps the cmc pole high} -800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 1 {name=XM9 l=1u w=144u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30.06p ad=27.36p ps=168.68u pd=150.08u}
C {lab_pin.sym} 480 260 0 1 {name=l24 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 1 {name=XM11 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 660 260 0 1 {name=l25 lab=cmc}
T {fixed and CMFB
sinks, half} 460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -500 60 1 0 {name=XR3 w=1e-6 l=73e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -500 120 1 0 {name=XC3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
T {100k CM sense, light next to
the 10k load, 50 fF lead} -700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 60 3 0 {name=XR4 w=1e-6 l=73e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 120 3 0 {name=XC4 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 60 0 1 {name=l26 lab=cm_out}
T {CM sense half} 470 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -820 20 0 0 {name=XCW1 model=cparasitic C=20f spiceprefix=X}
T {wire load} -805 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 20 0 0 {name=XCW2 model=cparasitic C=20f spiceprefix=X}
T {wire load} 735 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -280 0 1 {name=XM17 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {mirror to the
sink diode} 890 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -280 0 0 {name=XM16 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {mirror diode} 1050 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -280 0 1 {name=XM18 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {diode to balance
the pair} 1170 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 260 0 0 {name=XM15 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
T {sink diode: low impedance
keeps the CM pole high} 760 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 180 0 0 {name=XM12 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1040 180 0 1 {name=l27 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 180 0 1 {name=XM13 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1160 180 0 0 {name=l28 lab=gnd}
T {CMFB pair, 50 uA a side,
cm_in against ref} 1000 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=XM14 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 1060 320 0 0 {name=l29 lab=bias}
T {CMFB tail 5x ibias,
0.1 mA} 1180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1340 -300 0 0 {name=XR5 w=1e-6 l=27e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {cascode bias
divider, top 37k:
vbc 0.88 V} 1260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1340 -180 0 0 {name=XR6 w=1e-6 l=73e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {divider
bottom 100k} 1250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -180 0 0 {name=XC5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {vbc decoupling
1 pF} 1455 -120 0 0 0.2 0.2 {}
