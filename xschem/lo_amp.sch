v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_amp: 60 GHz differential cascode in limiting} -900 -640 0 0 0.4 0.4 {}
T {The tank coils are outside this cell, in lo_chain: they run from lo_p and lo_n to vcc.} -900 -590 0 0 0.25 0.25 {}
T {Each half of the input pair and of the cascodes is two single-emitter devices, placed ABBA in layout.} -900 -550 0 0 0.25 0.25 {}
T {bias: replica, mirror, level shift and shunt regulator} -2900 -640 0 0 0.3 0.3 {}
N -900 -60 -810 -60 {lab=lo3_p}
N -750 -60 -620 -60 {lab=base_p}
N -620 -60 -520 -60 {lab=base_p}
N -520 -60 -420 -60 {lab=base_p}
N -420 -60 -260 -60 {lab=base_p}
N -420 0 -420 -60 {lab=base_p}
N -260 0 -260 -60 {lab=base_p}
N -620 -60 -620 100 {lab=base_p}
N -620 160 -620 200 {lab=base_bias}
N -380 -30 -380 -110 {lab=cascode_p}
N -380 -110 -380 -220 {lab=cascode_p}
N -220 -30 -220 -110 {lab=cascode_p}
N -220 -110 -220 -220 {lab=cascode_p}
N -380 -110 -220 -110 {lab=cascode_p}
N -420 -250 -420 -310 {lab=vcc}
N -260 -250 -260 -310 {lab=vcc}
N -520 -310 -420 -310 {lab=vcc}
N -420 -310 -260 -310 {lab=vcc}
N -380 -280 -380 -360 {lab=lo_n}
N -220 -280 -220 -360 {lab=lo_n}
N -380 -360 -220 -360 {lab=lo_n}
N -380 -360 -380 -420 {lab=lo_n}
N -380 -420 -380 -460 {lab=lo_n}
N -460 -420 -380 -420 {lab=lo_n}
N -460 -360 -460 -340 {lab=gnd}
N -380 0 -340 0 {lab=gnd}
N -220 0 -180 0 {lab=gnd}
N -380 -250 -340 -250 {lab=gnd}
N -220 -250 -180 -250 {lab=gnd}
N 810 -60 900 -60 {lab=lo3_n}
N 620 -60 750 -60 {lab=base_n}
N 520 -60 620 -60 {lab=base_n}
N 420 -60 520 -60 {lab=base_n}
N 260 -60 420 -60 {lab=base_n}
N 420 0 420 -60 {lab=base_n}
N 260 0 260 -60 {lab=base_n}
N 620 -60 620 100 {lab=base_n}
N 620 160 620 200 {lab=base_bias}
N 380 -30 380 -110 {lab=cascode_n}
N 380 -110 380 -220 {lab=cascode_n}
N 220 -30 220 -110 {lab=cascode_n}
N 220 -110 220 -220 {lab=cascode_n}
N 220 -110 380 -110 {lab=cascode_n}
N 420 -250 420 -310 {lab=vcc}
N 260 -250 260 -310 {lab=vcc}
N 420 -310 520 -310 {lab=vcc}
N 260 -310 420 -310 {lab=vcc}
N 380 -280 380 -360 {lab=lo_p}
N 220 -280 220 -360 {lab=lo_p}
N 220 -360 380 -360 {lab=lo_p}
N 380 -360 380 -420 {lab=lo_p}
N 380 -420 380 -460 {lab=lo_p}
N 380 -420 460 -420 {lab=lo_p}
N 460 -360 460 -340 {lab=gnd}
N 340 0 380 0 {lab=gnd}
N 180 0 220 0 {lab=gnd}
N 340 -250 380 -250 {lab=gnd}
N 180 -250 220 -250 {lab=gnd}
N -380 30 -380 80 {lab=tail}
N -220 30 -220 80 {lab=tail}
N 220 30 220 80 {lab=tail}
N 380 30 380 80 {lab=tail}
N -380 80 -220 80 {lab=tail}
N -220 80 0 80 {lab=tail}
N 0 80 220 80 {lab=tail}
N 220 80 380 80 {lab=tail}
N 0 80 0 180 {lab=tail}
N 0 240 0 400 {lab=gnd}
N -2900 20 -2780 20 {lab=bias}
N -2780 20 -2670 20 {lab=bias}
N -2780 70 -2780 20 {lab=bias}
N -2670 100 -2670 20 {lab=bias}
N -2740 100 -2670 100 {lab=bias}
N -2670 100 -2600 100 {lab=bias}
N -2780 100 -2820 100 {lab=gnd}
N -2560 100 -2520 100 {lab=gnd}
N -2780 130 -2780 200 {lab=replica_emitter}
N -2560 130 -2560 200 {lab=mirror_emitter}
N -2560 -50 -2560 0 {lab=shift}
N -2560 0 -2560 70 {lab=shift}
N -2560 0 -1820 0 {lab=shift}
N -1780 0 -1740 0 {lab=gnd}
N -1780 -30 -1780 -240 {lab=base_bias}
N -2560 -110 -2560 -240 {lab=base_bias}
N -2560 -300 -2560 -240 {lab=base_bias}
N -2560 -240 -1780 -240 {lab=base_bias}
N -1780 -240 -1500 -240 {lab=base_bias}
N -1500 -240 -1420 -240 {lab=base_bias}
N -1500 -240 -1500 -30 {lab=base_bias}
N -2900 -440 -2560 -440 {lab=vcc}
N -2560 -360 -2560 -440 {lab=vcc}
N -2780 260 -2780 400 {lab=gnd}
N -2560 260 -2560 400 {lab=gnd}
N -1780 30 -1780 400 {lab=gnd}
N -1500 30 -1500 400 {lab=gnd}
N -2900 400 -2780 400 {lab=gnd}
N -2780 400 -2560 400 {lab=gnd}
N -2560 400 -1780 400 {lab=gnd}
N -1780 400 -1500 400 {lab=gnd}
N -1500 400 0 400 {lab=gnd}
C {ipin.sym} -900 -60 0 0 {name=p1 lab=lo3_p}
C {ipin.sym} 900 -60 0 1 {name=p2 lab=lo3_n}
C {iopin.sym} 380 -460 3 0 {name=p3 lab=lo_p}
C {iopin.sym} -380 -460 3 0 {name=p4 lab=lo_n}
C {iopin.sym} -2900 -440 0 1 {name=p5 lab=vcc}
C {iopin.sym} -2900 400 0 1 {name=p6 lab=gnd}
C {iopin.sym} -2900 20 0 1 {name=p7 lab=bias}
C {sg13g2_pr/cap_cmim.sym} -780 -60 3 0 {name=XC1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {0.4 pF coupling, lo3 sits at vcc} -880 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} -620 -60 0 0 {name=l1 lab=base_p}
C {sg13g2_pr/rppd.sym} -620 130 2 0 {name=XR1 w=1e-6 l=7.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2 kohm base feed} -800 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 200 0 0 {name=l2 lab=base_bias}
C {sg13g2_pr/cap_cmim.sym} 780 -60 1 0 {name=XC2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {0.4 pF coupling, lo3 sits at vcc} 700 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 750 -60 0 0 {name=l3 lab=base_n}
C {sg13g2_pr/rppd.sym} 620 130 2 1 {name=XR2 w=1e-6 l=7.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2 kohm base feed} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 200 0 1 {name=l4 lab=base_bias}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=XQ1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -240 0 0 0 {name=XQ1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -340 0 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} -180 0 0 1 {name=l6 lab=gnd}
T {input half: two emitters at low density for headroom at slow_cold} -520 110 0 0 0.2 0.2 {}
C {lab_wire.sym} -220 -110 0 0 {name=l7 lab=cascode_p}
C {sg13g2_pr/npn13G2.sym} -400 -250 0 0 {name=XQ3A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -240 -250 0 0 {name=XQ3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -340 -250 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} -180 -250 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} -520 -310 0 0 {name=l10 lab=vcc}
T {cascode half, base at vcc} -340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 1 {name=XQ2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 0 0 1 {name=XQ2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=gnd}
T {input half: two emitters at low density for headroom at slow_cold} 60 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 380 -110 0 0 {name=l13 lab=cascode_n}
C {sg13g2_pr/npn13G2.sym} 240 -250 0 1 {name=XQ4A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 -250 0 1 {name=XQ4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -250 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 340 -250 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 520 -310 0 1 {name=l16 lab=vcc}
T {cascode half, base at vcc} 200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -460 -390 0 1 {name=XC3B model=cap_cmim w=4.55e-6 l=4.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -340 0 0 {name=l25 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 460 -390 0 0 {name=XC3A model=cap_cmim w=4.55e-6 l=4.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -340 0 1 {name=l26 lab=gnd}
T {XC3A, XC3B: tune the tank coils to 60 GHz with the} 560 -500 0 0 0.2 0.2 {}
T {drawn wiring and the mixer's 10 fF wire load a side.} 560 -475 0 0 0.2 0.2 {}
T {Each goes to gnd, not across the tank, so the output} 560 -450 0 0 0.2 0.2 {}
T {common mode resonates near 75 GHz, where the coils'} 560 -425 0 0 0.2 0.2 {}
T {loss outweighs the cascodes' negative conductance.} 560 -400 0 0 0.2 0.2 {}
C {lab_wire.sym} 0 80 0 0 {name=l17 lab=tail}
C {sg13g2_pr/rppd.sym} 0 210 0 0 {name=XR3 w=8e-6 l=1.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {tail: 46 ohm, about 2.4 mA with the lo on} -290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2760 100 0 1 {name=XQ5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2820 100 0 0 {name=l18 lab=gnd}
T {vbe replica: 100 uA} -2960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2580 100 0 0 {name=XQ6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2520 100 0 1 {name=l19 lab=gnd}
T {mirror: 100 uA into the level shift} -2540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2780 230 0 1 {name=XR4 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} -2780 200 0 0 {name=l20 lab=replica_emitter}
T {1 kohm: pin near 0.9 V} -2960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2560 230 0 0 {name=XR5 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} -2560 200 0 0 {name=l21 lab=mirror_emitter}
T {matches the replica resistor} -2540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2560 -80 0 0 {name=XR6 w=1e-6 l=3.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {base bias 0.08 V above one vbe: input vbc at slow_cold} -2900 -140 0 0 0.2 0.2 {}
C {lab_wire.sym} -1820 0 0 0 {name=l22 lab=shift}
C {sg13g2_pr/npn13G2.sym} -1800 0 0 0 {name=XQ7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1740 0 0 1 {name=l23 lab=gnd}
T {shunt regulator for the base bias} -1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2560 -330 0 0 {name=XR7 w=1e-6 l=8.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {feeds the regulator} -2540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1500 0 0 0 {name=XC4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF decoupling} -1480 70 0 0 0.2 0.2 {}
C {lab_pin.sym} -1420 -240 0 1 {name=l24 lab=base_bias}
