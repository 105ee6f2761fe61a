v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -660 -560 1080 -560 {lab=vcc}
N -660 460 1080 460 {lab=gnd}
N -660 -60 -490 -60 {lab=lo_p}
N -320 -30 -320 0 {lab=x1}
N -320 0 -120 0 {lab=x1}
N -120 0 -120 -30 {lab=x1}
N -220 0 -220 70 {lab=x1}
N 120 -30 120 0 {lab=x2}
N 120 0 320 0 {lab=x2}
N 320 0 320 -30 {lab=x2}
N 220 0 220 70 {lab=x2}
N -220 130 -220 160 {lab=d1}
N 220 130 220 160 {lab=d2}
N -220 220 -220 250 {lab=t}
N -220 250 220 250 {lab=t}
N 220 250 220 220 {lab=t}
N 0 250 0 280 {lab=t}
N 0 340 0 460 {lab=gnd}
N -660 100 -260 100 {lab=rfm}
N -480 100 -480 130 {lab=rfm}
N -480 190 -480 260 {lab=bias}
N -660 260 -300 260 {lab=bias}
N -600 330 -600 260 {lab=bias}
N -560 300 -560 260 {lab=bias}
N -560 360 -560 390 {lab=eb}
N -560 450 -560 460 {lab=gnd}
N -300 260 -300 290 {lab=bias}
N -300 350 -300 460 {lab=gnd}
N 260 100 540 100 {lab=rfb}
N 440 100 440 130 {lab=rfb}
N 540 100 540 130 {lab=rfb}
N 540 190 540 460 {lab=gnd}
N -120 -90 -120 -150 {lab=ifm_n}
N 120 -90 120 -150 {lab=ifm_n}
N -120 -150 820 -150 {lab=ifm_n}
N -320 -90 -320 -200 {lab=ifm_p}
N 320 -90 320 -200 {lab=ifm_p}
N -320 -200 1080 -200 {lab=ifm_p}
N 480 -290 480 -560 {lab=vcc}
N 480 -230 480 -200 {lab=ifm_p}
N 580 -290 580 -560 {lab=vcc}
N 580 -230 580 -150 {lab=ifm_n}
N 640 -150 640 -120 {lab=ifm_n}
N 640 -60 640 460 {lab=gnd}
N 760 -150 760 -120 {lab=ifm_n}
N 760 -60 760 460 {lab=gnd}
N 900 -200 900 -120 {lab=ifm_p}
N 900 -60 900 460 {lab=gnd}
N 1020 -200 1020 -120 {lab=ifm_p}
N 1020 -60 1020 460 {lab=gnd}
N -430 -60 -360 -60 {lab=quad_p}
N 360 -60 430 -60 {lab=quad_n}
N -600 -560 -600 -530 {lab=vcc}
N -440 -560 -440 -530 {lab=vcc}
N -600 -470 -600 -440 {lab=quad_bias}
N -440 -470 -440 -440 {lab=quad_bias}
N -600 -440 -540 -440 {lab=quad_bias}
N -540 -440 -500 -440 {lab=quad_bias}
N -500 -440 -440 -440 {lab=quad_bias}
N -440 -440 -200 -440 {lab=quad_bias}
N -200 -440 -60 -440 {lab=quad_bias}
N -500 -440 -500 -410 {lab=quad_bias}
N -540 -380 -540 -440 {lab=quad_bias}
N -500 -350 -500 -310 {lab=quad_sink}
N -500 -250 -500 -210 {lab=quad_emitter}
N -200 -440 -200 -400 {lab=quad_bias}
N -60 -440 -60 -400 {lab=quad_bias}
N -200 -340 -200 -310 {lab=quad_p}
N -60 -340 -60 -310 {lab=quad_n}
C {ipin.sym} -660 100 0 0 {name=p1 lab=rfm}
C {ipin.sym} -660 -60 0 0 {name=p2 lab=lo_p}
C {ipin.sym} -660 -20 0 0 {name=p3 lab=lo_n}
C {opin.sym} 1080 -200 0 0 {name=p4 lab=ifm_p}
C {opin.sym} 820 -150 0 0 {name=p5 lab=ifm_n}
C {iopin.sym} -660 -560 0 1 {name=p6 lab=vcc}
C {iopin.sym} -660 460 0 1 {name=p7 lab=gnd}
C {iopin.sym} -660 260 0 1 {name=p8 lab=bias}
C {lab_wire.sym} -260 0 0 0 {name=l1 lab=x1}
C {lab_wire.sym} 280 0 0 0 {name=l2 lab=x2}
C {lab_wire.sym} -220 150 0 0 {name=l3 lab=d1}
C {lab_wire.sym} 220 150 0 0 {name=l4 lab=d2}
C {lab_wire.sym} 0 270 0 0 {name=l5 lab=t}
C {lab_wire.sym} -560 380 0 0 {name=l6 lab=eb}
C {lab_wire.sym} 380 100 0 0 {name=l7 lab=rfb}
C {sg13g2_pr/npn13G2.sym} -340 -60 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -320 -60 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -100 -60 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -120 -60 0 0 {name=l9 lab=gnd}
C {lab_pin.sym} -80 -60 0 1 {name=l10 lab=quad_n}
C {sg13g2_pr/npn13G2.sym} 100 -60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 120 -60 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 80 -60 0 0 {name=l12 lab=quad_p}
C {sg13g2_pr/npn13G2.sym} 340 -60 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -60 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} 490 -60 0 1 {name=l14 lab=lo_n}
T {quad: 0.3 mA an emitter
for headroom} -90 -118 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -240 100 0 0 {name=QRF1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -220 100 0 1 {name=l15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 240 100 0 1 {name=QRF2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=gnd}
T {rf pair: low current
density for headroom} -90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -220 190 0 0 {name=RD1 w=34e-6 l=0.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 190 0 0 {name=RD2 w=34e-6 l=0.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {rhigh: less degeneration
hot and at bcs, where
the gain is short} -90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 310 0 0 {name=RT w=16e-6 l=1.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {tail: 0.14 V at 5 mA} 15 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -260 0 0 {name=RLP w=8e-6 l=1.64e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 -260 0 0 {name=RLN w=8e-6 l=1.64e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {loads: 0.15 V
at 2.5 mA} 690 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -90 0 0 {name=CIFN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {lo and rf
filter at
the output} 655 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 -90 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {output
wire} 775 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -90 0 0 {name=CIFP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {lo and rf
filter at
the output} 915 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 -90 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {output
wire} 1035 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -480 160 2 0 {name=RBP w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {rf base feed} -650 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -580 330 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -560 330 0 1 {name=l17 lab=gnd}
T {vbe replica:
100 uA} -490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -560 420 0 0 {name=RB w=1e-6 l=9.78e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {replica drop
matches tail and
degeneration} -450 385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 320 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {bias bypass} -285 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 160 2 0 {name=RBN w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 190 0 0 {name=l18 lab=bias}
T {rf base feed} 380 225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 160 0 0 {name=CRF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {ac ground of the
idle rf base} 555 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -460 -60 3 1 {name=CQP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_wire.sym} -370 -60 0 0 {name=l19 lab=quad_p}
T {lo coupling: the quad
bases sit below vcc} -640 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -60 1 0 {name=CQN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 410 -60 0 0 {name=l20 lab=quad_n}
T {lo coupling} 510 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -500 0 0 {name=CQ model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {quad bias
decoupling} -655 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -440 -500 0 0 {name=RQ w=1e-6 l=2.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {quad bases 65 mV below
vcc at 27 C, tracking
the load drop} -320 -548 0 0 0.2 0.2 {}
C {lab_wire.sym} -300 -440 0 0 {name=l29 lab=quad_bias}
C {sg13g2_pr/npn13G2.sym} -520 -380 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -500 -380 0 1 {name=l21 lab=gnd}
T {diode: vce of
QQ near 0.7 V} -440 -400 0 0 0.2 0.2 {}
C {lab_wire.sym} -500 -310 0 0 {name=l22 lab=quad_sink}
C {sg13g2_pr/npn13G2.sym} -520 -280 0 0 {name=QQ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -540 -280 0 0 {name=l23 lab=bias}
C {lab_pin.sym} -500 -280 0 1 {name=l24 lab=gnd}
T {copy of the 100 uA
bias: flat drop
like the loads} -430 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} -500 -220 0 0 {name=l25 lab=quad_emitter}
C {sg13g2_pr/rppd.sym} -500 -180 0 0 {name=RQE w=1e-6 l=9.78e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -150 0 0 {name=l26 lab=gnd}
T {matches the
replica RB} -650 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -370 0 1 {name=RQP w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -310 0 0 {name=l27 lab=quad_p}
T {quad base feed,
light on the lo port} -320 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -60 -370 0 0 {name=RQN w=1e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -310 0 1 {name=l28 lab=quad_n}
T {quad base feed} -80 -290 0 0 0.2 0.2 {}
