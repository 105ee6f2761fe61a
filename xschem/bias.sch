v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 140 -180 0 0 {name=p1 lab=ib_lna}
C {iopin.sym} 1020 -180 0 0 {name=p2 lab=ib_trip}
C {iopin.sym} 1320 -180 0 0 {name=p3 lab=ib_loamp}
C {iopin.sym} 340 -180 0 0 {name=p4 lab=ib_mix}
C {iopin.sym} 540 -180 0 0 {name=p5 lab=ib_det}
C {iopin.sym} 740 -180 0 0 {name=p6 lab=ib_if}
C {iopin.sym} -1600 -600 0 1 {name=p7 lab=vcc}
C {iopin.sym} -1600 -720 0 1 {name=p8 lab=vdd_if}
C {iopin.sym} -1600 240 0 1 {name=p9 lab=gnd}
T {vdd_if is not used: every output, ib_if included, is sourced from vcc} -1560 -740 0 0 0.3 0.3 {}
T {start-up} -1620 -800 0 0 0.5 0.5 {}
T {delta-vbe over r core} -1260 -800 0 0 0.5 0.5 {}
T {cascode bias} -880 -800 0 0 0.5 0.5 {}
T {vbe over r} -660 -800 0 0 0.5 0.5 {}
T {constant-gm outputs} 60 -800 0 0 0.5 0.5 {}
T {flat outputs} 880 -800 0 0 0.5 0.5 {}
N -1600 -600 1420 -600 {lab=vcc}
N -1600 240 1420 240 {lab=gnd}
N -1580 -440 1200 -440 {lab=pg}
N -160 -420 1360 -420 {lab=z}
N -800 -280 1280 -280 {lab=vcasc}
C {lab_pin.sym} 1200 -440 0 1 {name=l7 lab=pg}
C {lab_pin.sym} 1360 -420 0 1 {name=l8 lab=z}
C {lab_pin.sym} 1280 -280 0 1 {name=l9 lab=vcasc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1560 -500 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {sense: 2 uA copy lifts st once the core runs} -1720 -660 0 0 0.2 0.2 {}
N -1540 -600 -1540 -530 {lab=vcc}
N -1540 -530 -1540 -500 {lab=vcc}
N -1580 -500 -1580 -440 {lab=pg}
N -1540 -470 -1540 -300 {lab=st}
N -1540 -300 -1540 -200 {lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} -1560 -170 0 0 {name=MS3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {weak pull-down, 0.5 uA: all the start-up draws once running} -1760 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -1580 -170 0 0 {name=l1 lab=vcc}
N -1540 -170 -1540 -140 {lab=gnd}
N -1540 -140 -1540 240 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1380 -300 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {kick: drives vb while st is low} -1440 -250 0 0 0.2 0.2 {}
N -1540 -300 -1400 -300 {lab=st}
N -1360 -600 -1360 -330 {lab=vcc}
N -1360 -330 -1360 -300 {lab=vcc}
N -1360 -270 -1360 -160 {lab=vb}
N -1360 -160 -1220 -160 {lab=vb}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -500 0 1 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -1040 -500 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {unit: 10 uA at 0.8 V vsg, L = 1 um holds the core within 0.3% over vcc} -1260 -700 0 0 0.2 0.2 {}
N -1220 -600 -1220 -530 {lab=vcc}
N -1220 -530 -1220 -500 {lab=vcc}
N -1020 -600 -1020 -530 {lab=vcc}
N -1020 -530 -1020 -500 {lab=vcc}
N -1180 -500 -1060 -500 {lab=pg}
N -1120 -500 -1120 -440 {lab=pg}
N -1220 -470 -1220 -130 {lab=vb}
N -1020 -470 -1020 -440 {lab=pg}
N -1020 -440 -1020 -130 {lab=pg}
C {sg13g2_pr/npn13G2.sym} -1200 -100 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {1x} -1290 -60 0 0 0.2 0.2 {}
N -1220 -160 -1180 -160 {lab=vb}
N -1180 -160 -1180 -100 {lab=vb}
N -1220 -70 -1220 240 {lab=gnd}
N -1260 -100 -1220 -100 {lab=gnd}
C {lab_pin.sym} -1260 -100 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -1040 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {8x: vt ln 8 = 54 mV across R1} -1000 -160 0 0 0.2 0.2 {}
N -1180 -100 -1060 -100 {lab=vb}
N -1020 -100 -980 -100 {lab=gnd}
C {lab_pin.sym} -980 -100 0 1 {name=l3 lab=gnd}
C {sg13g2_pr/rppd.sym} -1020 0 0 0 {name=R1 w=1e-6 l=20.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {5.4 kohm: 10 uA at 27 C} -1100 80 0 0 0.2 0.2 {}
N -1020 -70 -1020 -30 {lab=ne}
N -1020 30 -1020 240 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -900 -500 0 0 {name=CG model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {holds vsg through vcc steps
and damps the start-up} -960 -590 0 0 0.2 0.2 {}
N -900 -600 -900 -530 {lab=vcc}
N -900 -470 -900 -440 {lab=pg}
C {sg13g2_pr/rppd.sym} -800 -540 0 0 {name=RC w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {20 kohm: 0.2 V across each output device} -860 -650 0 0 0.2 0.2 {}
N -800 -600 -800 -570 {lab=vcc}
N -800 -510 -800 -370 {lab=cd}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -340 0 0 {name=MC l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {unit, own well like the cascodes} -790 -260 0 0 0.2 0.2 {}
N -800 -370 -800 -340 {lab=cd}
N -840 -340 -840 -280 {lab=vcasc}
N -840 -280 -800 -280 {lab=vcasc}
N -800 -310 -800 -130 {lab=vcasc}
C {sg13g2_pr/npn13G2.sym} -820 -100 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
T {10 uA sink, copy of Q1} -780 -160 0 0 0.2 0.2 {}
N -800 -70 -800 240 {lab=gnd}
N -800 -100 -760 -100 {lab=gnd}
C {lab_pin.sym} -760 -100 0 1 {name=l4 lab=gnd}
N -1120 -100 -1120 -40 {lab=vb}
N -1120 -40 -860 -40 {lab=vb}
N -860 -40 -860 -100 {lab=vb}
N -860 -100 -840 -100 {lab=vb}
C {lab_pin.sym} -860 -40 0 1 {name=l10 lab=vb}
C {sg13g2_pr/cap_cmim.sym} -700 -340 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N -700 -600 -700 -370 {lab=vcc}
N -700 -310 -700 -280 {lab=vcasc}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -500 0 0 {name=MV1 l=1u w=20u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {20 uA: Q3 keeps 5 uA at -20 C} -640 -680 0 0 0.2 0.2 {}
N -600 -600 -600 -530 {lab=vcc}
N -600 -530 -600 -500 {lab=vcc}
N -640 -500 -640 -440 {lab=pg}
N -600 -470 -600 -130 {lab=x}
C {sg13g2_pr/npn13G2.sym} -580 -100 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {sets vbe across R2} -680 -40 0 0 0.2 0.2 {}
N -600 -160 -560 -160 {lab=x}
N -560 -160 -560 -100 {lab=x}
N -600 -70 -600 240 {lab=gnd}
N -640 -100 -600 -100 {lab=gnd}
C {lab_pin.sym} -640 -100 0 0 {name=l5 lab=gnd}
C {sg13g2_pr/rppd.sym} -520 0 0 0 {name=R2 w=1e-6 l=259e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {68 kohm: vbe over R2 near 10.6 uA} -600 80 0 0 0.2 0.2 {}
N -560 -100 -520 -100 {lab=x}
N -520 -100 -520 -30 {lab=x}
N -520 30 -520 240 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} -420 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {takes the copy of Q3} -380 -60 0 0 0.2 0.2 {}
N -520 -100 -440 -100 {lab=x}
N -400 -70 -400 240 {lab=gnd}
N -400 -100 -360 -100 {lab=gnd}
C {lab_pin.sym} -360 -100 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -500 0 0 {name=MV2 l=1u w=20u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {20 uA, less Q4 leaves vbe over R2} -440 -650 0 0 0.2 0.2 {}
N -400 -600 -400 -530 {lab=vcc}
N -400 -530 -400 -500 {lab=vcc}
N -440 -500 -440 -440 {lab=pg}
N -400 -470 -400 -130 {lab=w}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -190 0 1 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -190 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
T {1:1, long for a high drain resistance} -280 -110 0 0 0.2 0.2 {}
N -400 -220 -300 -220 {lab=w}
N -300 -220 -220 -220 {lab=w}
N -220 -220 -220 -190 {lab=w}
N -260 -190 -160 -190 {lab=w}
N -300 -190 -300 -160 {lab=gnd}
N -300 -160 -300 240 {lab=gnd}
N -120 -190 -120 -160 {lab=gnd}
N -120 -160 -120 240 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -500 0 0 {name=MD l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {unit diode of the vbe current} -180 -660 0 0 0.2 0.2 {}
N -120 -600 -120 -530 {lab=vcc}
N -120 -530 -120 -500 {lab=vcc}
N -120 -470 -120 -420 {lab=z}
N -120 -420 -120 -220 {lab=z}
N -160 -500 -160 -420 {lab=z}
C {sg13g2_pr/cap_cmim.sym} 40 -500 0 0 {name=CZ model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 40 -600 40 -530 {lab=vcc}
N 40 -470 40 -420 {lab=z}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -500 0 0 {name=MLNA l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -340 0 0 {name=MLNAC l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {10 units: 100 uA at 27 C} 60 -700 0 0 0.2 0.2 {}
N 140 -600 140 -530 {lab=vcc}
N 140 -530 140 -500 {lab=vcc}
N 100 -500 100 -440 {lab=pg}
N 140 -470 140 -370 {lab=lna_s}
N 140 -370 140 -340 {lab=lna_s}
N 100 -340 100 -280 {lab=vcasc}
N 140 -310 140 -180 {lab=ib_lna}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -500 0 0 {name=MMIX l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MMIXV l=1u w=20u ng=2 m=7 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -340 0 0 {name=MMIXC l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {flat, as the tripler
output: the rf pair's
linear range is its
current times the
degeneration} 250 -740 0 0 0.2 0.2 {}
N 280 -600 280 -530 {lab=vcc}
N 280 -530 280 -500 {lab=vcc}
N 240 -500 240 -440 {lab=pg}
N 280 -470 280 -400 {lab=mix_s}
N 340 -400 340 -370 {lab=mix_s}
N 420 -600 420 -530 {lab=vcc}
N 420 -530 420 -500 {lab=vcc}
N 380 -500 380 -420 {lab=z}
N 420 -470 420 -400 {lab=mix_s}
N 280 -400 340 -400 {lab=mix_s}
N 340 -400 420 -400 {lab=mix_s}
N 340 -370 340 -340 {lab=mix_s}
N 300 -340 300 -280 {lab=vcasc}
N 340 -310 340 -180 {lab=ib_mix}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -500 0 0 {name=MDET l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -340 0 0 {name=MDETC l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {10 units: rising current holds det in its window} 460 -740 0 0 0.2 0.2 {}
N 540 -600 540 -530 {lab=vcc}
N 540 -530 540 -500 {lab=vcc}
N 500 -500 500 -440 {lab=pg}
N 540 -470 540 -370 {lab=det_s}
N 540 -370 540 -340 {lab=det_s}
N 500 -340 500 -280 {lab=vcasc}
N 540 -310 540 -180 {lab=ib_det}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -500 0 0 {name=MIF l=1u w=20u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -340 0 0 {name=MIFC l=1u w=20u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {2 units: 20 uA, rising current offsets the falling mobility of the ota} 680 -660 0 0 0.2 0.2 {}
N 740 -600 740 -530 {lab=vcc}
N 740 -530 740 -500 {lab=vcc}
N 700 -500 700 -440 {lab=pg}
N 740 -470 740 -370 {lab=if_s}
N 740 -370 740 -340 {lab=if_s}
N 700 -340 700 -280 {lab=vcasc}
N 740 -310 740 -180 {lab=ib_if}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -500 0 0 {name=MTRIP l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -500 0 0 {name=MTRIPV l=1u w=20u ng=2 m=7 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -340 0 0 {name=MTRIPC l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {2.5 units of the core and 7 of the vbe current: 26 + 74 uA, flat within 1%} 860 -700 0 0 0.2 0.2 {}
N 940 -600 940 -530 {lab=vcc}
N 940 -530 940 -500 {lab=vcc}
N 900 -500 900 -440 {lab=pg}
N 1100 -600 1100 -530 {lab=vcc}
N 1100 -530 1100 -500 {lab=vcc}
N 1060 -500 1060 -420 {lab=z}
N 940 -470 940 -400 {lab=trip_s}
N 1100 -470 1100 -400 {lab=trip_s}
N 940 -400 1100 -400 {lab=trip_s}
N 1020 -400 1020 -370 {lab=trip_s}
N 1020 -370 1020 -340 {lab=trip_s}
N 980 -340 980 -280 {lab=vcasc}
N 1020 -310 1020 -180 {lab=ib_trip}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -500 0 0 {name=MLOAMP l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -500 0 0 {name=MLOAMPV l=1u w=20u ng=2 m=7 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -340 0 0 {name=MLOAMPC l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {as the tripler output} 1220 -660 0 0 0.2 0.2 {}
N 1240 -600 1240 -530 {lab=vcc}
N 1240 -530 1240 -500 {lab=vcc}
N 1200 -500 1200 -440 {lab=pg}
N 1400 -600 1400 -530 {lab=vcc}
N 1400 -530 1400 -500 {lab=vcc}
N 1360 -500 1360 -420 {lab=z}
N 1240 -470 1240 -400 {lab=loamp_s}
N 1400 -470 1400 -400 {lab=loamp_s}
N 1240 -400 1400 -400 {lab=loamp_s}
N 1320 -400 1320 -370 {lab=loamp_s}
N 1320 -370 1320 -340 {lab=loamp_s}
N 1280 -340 1280 -280 {lab=vcasc}
N 1320 -310 1320 -180 {lab=ib_loamp}
T {cascodes: same units as the outputs, each in its own well} 60 -250 0 0 0.2 0.2 {}
