v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1400 -400 1200 -400 {lab=vcc}
N -1400 400 1200 400 {lab=gnd}
N -600 0 -490 0 {lab=rf_in}
N -430 0 -190 0 {lab=in1}
N -130 0 -40 0 {lab=b1}
N -330 0 -330 30 {lab=in1}
N -330 90 -330 200 {lab=vb}
N -840 200 -260 200 {lab=vb}
N -1400 200 -1120 200 {lab=bias}
N -1340 200 -1340 310 {lab=bias}
N -1340 370 -1340 400 {lab=gnd}
N -1260 260 -1260 200 {lab=bias}
N -1220 230 -1220 200 {lab=bias}
N -1220 290 -1220 310 {lab=eb}
N -1220 370 -1220 400 {lab=gnd}
N -1120 260 -1120 200 {lab=bias}
N -1080 290 -1080 310 {lab=em}
N -1080 370 -1080 400 {lab=gnd}
N -1080 230 -1080 -270 {lab=pm}
N -1080 -400 -1080 -330 {lab=vcc}
N -1080 -330 -1080 -300 {lab=vcc}
N -1040 -300 -800 -300 {lab=pm}
N -1020 -300 -1020 -240 {lab=pm}
N -1080 -240 -1020 -240 {lab=pm}
N -760 -400 -760 -330 {lab=vcc}
N -760 -330 -760 -300 {lab=vcc}
N -760 -270 -760 200 {lab=vb}
N -760 200 -760 230 {lab=vb}
N -840 260 -800 260 {lab=br}
N -760 290 -760 310 {lab=er}
N -760 370 -760 400 {lab=gnd}
N -260 200 -260 230 {lab=vb}
N -260 290 -260 400 {lab=gnd}
N 0 -100 0 -30 {lab=c1}
N 0 30 0 60 {lab=e1}
N 0 120 0 200 {lab=s1}
N 0 160 100 160 {lab=s1}
N 100 160 100 200 {lab=s1}
N 0 260 0 400 {lab=gnd}
N 100 260 100 400 {lab=gnd}
N -40 -130 -120 -130 {lab=vcc}
N -120 -130 -120 -400 {lab=vcc}
N 0 -160 0 -220 {lab=o1}
N 0 -310 0 -400 {lab=vcc}
N 0 -250 0 -220 {lab=o1}
N 80 -310 80 -400 {lab=vcc}
N 80 -250 80 -220 {lab=o1}
N 0 -220 340 -220 {lab=o1}
N 340 -220 340 -140 {lab=o1}
N 260 -220 260 -190 {lab=o1}
N 260 -130 260 400 {lab=gnd}
N 340 -80 340 0 {lab=b2}
N 340 0 560 0 {lab=b2}
N 420 0 420 30 {lab=b2}
N 600 -100 600 -30 {lab=c2}
N 600 30 600 60 {lab=e2}
N 600 120 600 200 {lab=s2}
N 600 260 600 400 {lab=gnd}
N 560 -130 480 -130 {lab=vcc}
N 480 -130 480 -400 {lab=vcc}
N 600 -160 600 -220 {lab=o2}
N 600 -310 600 -400 {lab=vcc}
N 600 -250 600 -220 {lab=o2}
N 680 -310 680 -400 {lab=vcc}
N 680 -250 680 -220 {lab=o2}
N 600 -220 990 -220 {lab=o2}
N 900 -220 900 -190 {lab=o2}
N 900 -130 900 400 {lab=gnd}
N 1050 -220 1120 -220 {lab=rfm}
N 1200 -400 1200 -30 {lab=vcc}
N 1200 30 1200 400 {lab=gnd}
C {ipin.sym} -600 0 0 0 {name=p1 lab=rf_in}
C {opin.sym} 1120 -220 0 0 {name=p2 lab=rfm}
C {iopin.sym} -1400 -400 0 1 {name=p3 lab=vcc}
C {iopin.sym} -1400 400 0 1 {name=p4 lab=gnd}
C {iopin.sym} -1400 200 0 1 {name=p5 lab=bias}
C {lab_wire.sym} -260 0 0 0 {name=l1 lab=in1}
C {lab_wire.sym} -70 0 0 0 {name=l2 lab=b1}
C {lab_wire.sym} 0 -50 0 0 {name=l3 lab=c1}
C {lab_wire.sym} 0 50 0 0 {name=l4 lab=e1}
C {lab_wire.sym} 0 140 0 0 {name=l5 lab=s1}
C {lab_wire.sym} 160 -220 0 0 {name=l6 lab=o1}
C {lab_wire.sym} 500 0 0 0 {name=l7 lab=b2}
C {lab_wire.sym} 600 -50 0 0 {name=l8 lab=c2}
C {lab_wire.sym} 600 50 0 0 {name=l9 lab=e2}
C {lab_wire.sym} 600 160 0 0 {name=l10 lab=s2}
C {lab_wire.sym} 800 -220 0 0 {name=l11 lab=o2}
C {lab_wire.sym} -1220 300 0 0 {name=l12 lab=eb}
C {lab_wire.sym} -600 200 0 0 {name=l21 lab=vb}
C {sg13g2_pr/cap_cmim.sym} -460 0 3 0 {name=CIN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {input dc block,
part of the match} -520 30 0 0 0.2 0.2 {}
C {coil.sym} -160 0 3 0 {name=LB spiceprefix=X l=245p f0=60e9}
T {base coil:
input resonance} -200 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -330 60 2 0 {name=RB1 w=1e-6 l=14e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {base feed, light on the input;
base-current drop as RB2's} -315 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 0 0 0 1 {name=l13 lab=gnd}
T {3.3 mA, 1.1 mA an
emitter as in QR} 100 -20 0 0 0.2 0.2 {}
C {coil.sym} 0 90 0 0 {name=LE spiceprefix=X l=30p f0=60e9}
T {emitter coil:
50 ohm real part} 70 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 230 0 0 {name=RE1 w=10e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3x QR's area, RR/3:
3x its current, 65 mV} -150 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 230 0 0 {name=CS1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {emitter bypass: a smaller one
leaves the emitter capacitive
near 12 GHz, a negative input
resistance when hot} 115 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 -130 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 0 -130 0 1 {name=l14 lab=gnd}
T {cascode} -100 -180 0 0 0.2 0.2 {}
C {coil.sym} 0 -280 0 0 {name=LT1 spiceprefix=X l=138p f0=60e9}
T {interstage tank,
centred above the band
for slow hot HBTs} -350 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -280 0 0 {name=RD1 w=2e-6 l=0.82e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {damps the tank to a
loaded Q near 2} 190 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 -160 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {interstage
wire} 165 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 -110 0 0 {name=CC model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
T {interstage
coupling} 355 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 60 2 0 {name=RB2 w=1e-6 l=12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 90 0 0 {name=l15 lab=vb}
T {base feed, light on the
tank; its base-current drop
equals RB1's} 435 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 600 0 0 1 {name=l16 lab=gnd}
T {3.9 mA, under
1 mA an emitter} 700 -20 0 0 0.2 0.2 {}
C {coil.sym} 600 90 0 0 {name=LE2 spiceprefix=X l=150p f0=60e9}
T {degeneration, moves gain
to stage 1 for noise} 670 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 230 0 0 {name=RE2 w=13.3e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {4x QR's area, RR/4,
near QR's density:
3.9 mA at 65 mV} 615 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 580 -130 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 600 -130 0 1 {name=l17 lab=gnd}
T {cascode} 490 -190 0 0 0.2 0.2 {}
C {coil.sym} 600 -280 0 0 {name=LT2 spiceprefix=X l=143p f0=60e9}
T {output
tank} 500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 -280 0 0 {name=RD2 w=2e-6 l=1.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {damps the tank to a
loaded Q near 3} 790 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -160 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {output wire} 915 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 -220 3 0 {name=COUT model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {output dc block} 960 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CV model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {cascode base
bypass} 1215 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1240 260 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1220 260 0 1 {name=l18 lab=gnd}
T {takes what RS
leaves: 45 uA} -1320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1220 340 0 0 {name=RB w=1e-6 l=1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {33 mV, short: keeps
QM out of saturation} -1215 410 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1100 260 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -1080 260 0 1 {name=l19 lab=gnd}
T {QM and RM: 90 uA at
QB's density, the ratio
set by Nx and RB/2} -1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1080 340 0 0 {name=RM w=2e-6 l=1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 -300 0 1 {name=MP1 l=0.5u w=20u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -300 0 0 {name=MP2 l=0.5u w=20u ng=2 m=51 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {4:51 mirror, 1.15 mA to QR;
L = 0.5 um at 23 uA a unit
holds vsg under 1 V at ss
and -20 C: QM's collector
stays at its base} -1000 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -840 230 0 1 {name=RBR w=1e-6 l=42e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3x RB1: QR's base-current
drop as at Q1 and Q3} -740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -780 260 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -760 260 0 1 {name=l20 lab=gnd}
T {Q1 replica at its
density: 1.1 mA} -620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -760 340 0 0 {name=RR w=3.333e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {3x RE1: vb at Vbe
plus Q1's 65 mV} -620 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 260 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {bias bypass, stops
stage coupling} -245 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1340 340 0 0 {name=RS w=0.5e-6 l=27.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {RS sinks 55 of the pin's
100 uA at 27 C, a Vbe over
14 kohm, and more when cold:
the stages run at about half
their typical current at -20 C,
where fast HBTs give the most
gain, and 1.6x at 85 C} -1660 250 0 0 0.2 0.2 {}
