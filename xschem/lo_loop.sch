v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_loop: LO level loop, the detector's sense tap against a replica of the detector at no LO plus a step} -1700 -760 0 0 0.4 0.4 {}
T {ctl feeds the LO amplifier's bias pin, whose base bias and tail follow it.} -1700 -710 0 0 0.25 0.25 {}
T {reference and replica} -1700 -660 0 0 0.3 0.3 {}
T {integrator} -600 -660 0 0 0.3 0.3 {}
T {control current} 160 -660 0 0 0.3 0.3 {}
N -1700 -600 420 -600 {lab=vcc}
N -600 -500 80 -500 {lab=vdd_if}
N -1700 400 260 400 {lab=gnd}
N -1700 100 -1520 100 {lab=ib}
N -1480 130 -1480 160 {lab=rd}
N -1480 220 -1480 400 {lab=gnd}
N -1280 -330 -1280 -600 {lab=vcc}
N -1280 -270 -1280 -220 {lab=rep_hold}
N -1280 -220 -1160 -220 {lab=rep_hold}
N -1280 -220 -1280 70 {lab=rep_hold}
N -1280 130 -1280 160 {lab=rb}
N -1280 220 -1280 400 {lab=gnd}
N -1160 -220 -1160 -200 {lab=rep_hold}
N -1160 -140 -1160 -120 {lab=rep_det}
N -1160 -60 -1160 -30 {lab=ref}
N -1160 -45 -1060 -45 {lab=ref}
N -1060 -45 -1060 -30 {lab=ref}
N -1160 30 -1160 400 {lab=gnd}
N -1060 30 -1060 400 {lab=gnd}
N -960 130 -960 160 {lab=rs}
N -960 220 -960 400 {lab=gnd}
N -960 -430 -960 -600 {lab=vcc}
N -960 -370 -960 -340 {lab=step}
N -960 -340 -960 70 {lab=step}
N -1000 -400 -1000 -340 {lab=step}
N -1000 -340 -960 -340 {lab=step}
N -840 -430 -840 -600 {lab=vcc}
N -840 -370 -840 -45 {lab=ref}
N -1060 -45 -840 -45 {lab=ref}
N -600 0 -440 0 {lab=sense}
N -400 -230 -400 -500 {lab=vdd_if}
N -400 -170 -400 -120 {lab=fold}
N -400 -120 -400 -30 {lab=fold}
N -440 -200 -440 -120 {lab=fold}
N -440 -120 -400 -120 {lab=fold}
N -200 -230 -200 -500 {lab=vdd_if}
N -200 -170 -200 -100 {lab=o1}
N -200 -100 -200 -30 {lab=o1}
N -160 0 -120 0 {lab=ref}
N -400 30 -400 60 {lab=tail}
N -200 30 -200 60 {lab=tail}
N -400 60 -300 60 {lab=tail}
N -300 60 -200 60 {lab=tail}
N -300 60 -300 90 {lab=tail}
N -300 150 -300 400 {lab=gnd}
N 80 -230 80 -500 {lab=vdd_if}
N -200 -100 0 -100 {lab=o1}
N 0 -100 40 -100 {lab=o1}
N 40 -100 40 -200 {lab=o1}
N 0 20 0 30 {lab=int}
N 0 30 80 30 {lab=int}
N 80 -170 80 30 {lab=int}
N 80 30 80 60 {lab=int}
N 80 120 80 400 {lab=gnd}
N 80 30 220 30 {lab=int}
N 260 60 260 90 {lab=src}
N 260 150 260 400 {lab=gnd}
N 260 0 260 -30 {lab=casc}
N 260 -430 260 -600 {lab=vcc}
N 260 -370 260 -330 {lab=pull}
N 260 -330 260 -90 {lab=pull}
N 220 -400 220 -330 {lab=pull}
N 220 -330 260 -330 {lab=pull}
N 420 -430 420 -600 {lab=vcc}
N 420 -370 420 -250 {lab=ctl}
N 420 -250 560 -250 {lab=ctl}
C {ipin.sym} -600 0 0 0 {name=p1 lab=sense}
C {iopin.sym} -1700 100 0 1 {name=p2 lab=ib}
C {opin.sym} 560 -250 0 0 {name=p3 lab=ctl}
C {iopin.sym} -1700 -600 0 1 {name=p4 lab=vcc}
C {iopin.sym} -600 -500 0 1 {name=p5 lab=vdd_if}
C {iopin.sym} -1700 400 0 1 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -1500 100 0 0 {name=XQ1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1480 70 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -1480 100 0 1 {name=l2 lab=gnd}
T {100 uA from the bias block's flat ib_loamp} -1690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1480 190 0 0 {name=XR1 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -1300 -300 0 0 {name=XQ2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1320 -300 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} -1280 -300 0 1 {name=l4 lab=gnd}
T {one follower for the detector's two, at twice their density:} -1560 -445 0 0 0.2 0.2 {}
T {its Vbe, Vt ln 2 above theirs, follows the detector's loss} -1560 -420 0 0 0.2 0.2 {}
T {at the LO peaks, which grows with temperature} -1560 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1300 100 0 0 {name=XQ4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1320 100 0 0 {name=l7 lab=ib}
C {lab_pin.sym} -1280 100 0 1 {name=l8 lab=gnd}
T {100 uA bleed} -1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1280 190 0 0 {name=XR2 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1160 -170 0 0 {name=XR3 w=1e-6 l=3.85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1160 -90 0 0 {name=XR10 w=1e-6 l=1.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1160 0 0 0 {name=XR4 w=1e-6 l=11.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {the detector's divider to its sense tap} -1140 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1060 0 0 0 {name=XC1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {its filter} -1040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -980 100 0 0 {name=XQ5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1000 100 0 0 {name=l9 lab=ib}
C {lab_pin.sym} -960 100 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} -960 190 0 0 {name=XR5 w=1e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {step current: a flat current into the} -940 150 0 0 0.2 0.2 {}
T {divider sets the LO level, 0.17 V peak} -940 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -980 -400 0 0 {name=XM1 l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} -960 -400 0 1 {name=l11 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -400 0 0 {name=XM2 l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} -880 -400 0 0 {name=l12 lab=step}
C {lab_pin.sym} -840 -400 0 1 {name=l13 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 0 {name=XM3 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} -400 0 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 1 {name=XM4 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} -200 0 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} -120 0 0 1 {name=l16 lab=ref}
T {lv pair on vdd_if: sense and ref sit} -560 80 0 0 0.2 0.2 {}
T {near 0.7 V, below an HBT pair's range} -560 105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 120 0 0 {name=XR6 w=1e-6 l=110e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {tail: about 10 uA} -280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -200 0 0 {name=XM5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -400 -200 0 1 {name=l17 lab=vdd_if}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -200 0 1 {name=XM6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -200 -200 0 0 {name=l18 lab=vdd_if}
C {lab_pin.sym} -160 -200 0 1 {name=l19 lab=fold}
T {small mirror: its pole stays well above the loop} -560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=XM7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 80 -200 0 1 {name=l20 lab=vdd_if}
T {twice the mirror's density at twice} 100 -280 0 0 0.2 0.2 {}
T {its current: o1 sits at fold, no offset} 100 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -70 0 0 {name=XR9 w=0.5e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {40 kohm: a zero near 65 MHz} -230 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -10 0 0 {name=XC2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 0 -40 0 0 {name=l50 lab=zero}
T {XC2, 50 fF: the loop's crossover near 40 MHz settles a step in} -560 230 0 0 0.2 0.2 {}
T {about 12 ns, so that a start-up and a step can be simulated at} -560 255 0 0 0.2 0.2 {}
T {60 GHz steps within minutes. The detector and the LO amplifier's} -560 280 0 0 0.2 0.2 {}
T {base feed put poles near 130 MHz, and XR9's zero buys back their} -560 305 0 0 0.2 0.2 {}
T {phase. A chirp's amplitude change is far slower than the loop.} -560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 90 0 0 {name=XR7 w=0.5e-6 l=135e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {70 kohm load} 100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 30 0 0 {name=XM8 l=0.5u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 260 30 0 1 {name=l21 lab=gnd}
C {sg13g2_pr/rppd.sym} 260 120 0 0 {name=XR8 w=1e-6 l=6.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1.8 kohm: 0 to 330 uA} 280 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -60 0 0 {name=XM9 l=0.5u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 220 -60 0 0 {name=l22 lab=vcc}
C {lab_pin.sym} 260 -60 0 1 {name=l23 lab=gnd}
T {keeps XM8's drain near 1 V} 280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -400 0 0 {name=XM10 l=0.5u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 260 -400 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=XM11 l=0.5u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 380 -400 0 0 {name=l25 lab=pull}
C {lab_pin.sym} 420 -400 0 1 {name=l26 lab=vcc}
T {330 uA at 1.71 V} 440 -480 0 0 0.2 0.2 {}
C {lab_wire.sym} -1480 160 0 1 {name=l30 lab=rd}
C {lab_wire.sym} -1280 -220 0 0 {name=l31 lab=rep_hold}
C {lab_wire.sym} -1280 160 0 1 {name=l32 lab=rb}
C {lab_wire.sym} -1160 -45 0 0 {name=l33 lab=ref}
C {lab_wire.sym} -1160 -130 0 0 {name=l51 lab=rep_det}
C {lab_wire.sym} -960 160 0 1 {name=l34 lab=rs}
C {lab_wire.sym} -960 -340 0 1 {name=l35 lab=step}
C {lab_wire.sym} -440 -120 0 0 {name=l36 lab=fold}
C {lab_wire.sym} 0 -100 0 1 {name=l37 lab=o1}
C {lab_wire.sym} -300 60 0 1 {name=l38 lab=tail}
C {lab_wire.sym} 80 30 0 1 {name=l39 lab=int}
C {lab_wire.sym} 260 90 0 1 {name=l40 lab=src}
C {lab_wire.sym} 260 -30 0 1 {name=l41 lab=casc}
C {lab_wire.sym} 220 -330 0 0 {name=l42 lab=pull}
