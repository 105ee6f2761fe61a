v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -380 -250 860 -250 {lab=vcc}
N -380 330 860 330 {lab=gnd}
N -260 -100 -140 -100 {lab=lo_p}
N 140 -100 260 -100 {lab=lo_n}
N -100 -130 -100 -250 {lab=vcc}
N 100 -130 100 -250 {lab=vcc}
N -100 -70 -100 -40 {lab=hold}
N -100 -40 100 -40 {lab=hold}
N 100 -40 100 -70 {lab=hold}
N 0 -40 0 30 {lab=hold}
N 0 0 560 0 {lab=hold}
N 0 90 0 120 {lab=mirror_emitter}
N 0 180 0 330 {lab=gnd}
N 140 0 140 30 {lab=hold}
N 140 90 140 330 {lab=gnd}
N -240 60 -40 60 {lab=bias}
N -280 30 -280 0 {lab=bias}
N -380 0 -220 0 {lab=bias}
N -220 0 -220 60 {lab=bias}
N -280 90 -280 120 {lab=replica_emitter}
N -280 180 -280 330 {lab=gnd}
N 560 0 560 30 {lab=hold}
N 560 90 560 120 {lab=det}
N 560 180 560 210 {lab=sense}
N 560 270 560 330 {lab=gnd}
N 400 105 560 105 {lab=det}
N 560 105 860 105 {lab=det}
N 400 105 400 140 {lab=det}
N 400 200 400 330 {lab=gnd}
N 560 195 860 195 {lab=sense}
N 680 195 680 220 {lab=sense}
N 680 280 680 330 {lab=gnd}
N 760 195 760 220 {lab=sense}
N 760 280 760 330 {lab=gnd}
C {ipin.sym} -260 -100 0 0 {name=p1 lab=lo_p}
C {ipin.sym} 260 -100 0 1 {name=p2 lab=lo_n}
C {opin.sym} 860 105 0 0 {name=p3 lab=det}
C {opin.sym} 860 195 0 0 {name=p7 lab=sense}
C {iopin.sym} -380 -250 0 1 {name=p4 lab=vcc}
C {iopin.sym} -380 330 0 1 {name=p5 lab=gnd}
C {iopin.sym} -380 0 0 1 {name=p6 lab=bias}
C {lab_wire.sym} 70 0 0 0 {name=l1 lab=hold}
C {lab_wire.sym} 0 110 0 0 {name=l2 lab=mirror_emitter}
C {lab_wire.sym} -280 110 0 0 {name=l3 lab=replica_emitter}
C {sg13g2_pr/npn13G2.sym} -120 -100 0 0 {name=XQ1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 -100 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 120 -100 0 1 {name=XQ2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 100 -100 0 0 {name=l5 lab=gnd}
T {peak followers,
small input load} -75 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 60 0 0 {name=XC1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pF hold
capacitor} 150 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -260 60 0 1 {name=XQ3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 60 0 0 {name=l6 lab=gnd}
T {vbe replica,
100 uA} -370 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 150 0 0 {name=XR1 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 kohm:
pin near 0.9 V} -265 195 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 60 0 0 {name=XQ4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 0 60 0 1 {name=l7 lab=gnd}
T {100 uA bleed} -190 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=XR2 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {matches the
replica resistor} 15 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 60 0 0 {name=XR3 w=1e-6 l=3.85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {det is 0.76 of hold,
for the test step} 440 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 150 0 0 {name=XR5 w=1e-6 l=1.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {split as the
replica's top} 450 125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 240 0 0 {name=XR4 w=1e-6 l=11.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {sense is 0.66 of hold,
the loop's level} 425 225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 170 0 0 {name=XCW1 model=cparasitic C=10f spiceprefix=X}
T {wire} 330 160 0 0 0.2 0.2 {}
T {no ripple capacitor
on det: it would slow
the loop's sense tap} 180 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 250 0 0 {name=XC2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {0.2 pF, as the} 695 285 0 0 0.2 0.2 {}
T {replica's filter} 695 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 250 0 0 {name=XCW2 model=cparasitic C=10f spiceprefix=X}
T {wire} 775 240 0 0 0.2 0.2 {}
