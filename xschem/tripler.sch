v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tripler: 20 GHz pair in limiting, 40 GHz tail tank, 60 GHz loads} -1200 -620 0 0 0.4 0.4 {}
T {The coils are outside this cell, in lo_chain: the 60 GHz loads run from lo3_p and lo3_n to vcc, the 40 GHz tail coil from tail_top to tail_bot.} -1200 -570 0 0 0.25 0.25 {}
T {Each pair half is four single-emitter devices, placed ABBA with the other half in layout.} -1200 -530 0 0 0.25 0.25 {}
T {bias: replica, mirror, level shift and shunt regulator} -3200 -620 0 0 0.3 0.3 {}
N -1200 -60 -1110 -60 {lab=lo_in_p}
N -1050 -60 -940 -60 {lab=base_p}
N -940 -60 -840 -60 {lab=base_p}
N -840 -60 -740 -60 {lab=base_p}
N -740 -60 -580 -60 {lab=base_p}
N -580 -60 -420 -60 {lab=base_p}
N -420 -60 -260 -60 {lab=base_p}
N -740 0 -740 -60 {lab=base_p}
N -580 0 -580 -60 {lab=base_p}
N -420 0 -420 -60 {lab=base_p}
N -260 0 -260 -60 {lab=base_p}
N -940 -60 -940 40 {lab=base_p}
N -940 100 -940 140 {lab=pair_bias}
N -700 -30 -700 -110 {lab=lo3_p}
N -540 -30 -540 -110 {lab=lo3_p}
N -380 -30 -380 -110 {lab=lo3_p}
N -220 -30 -220 -110 {lab=lo3_p}
N -700 -110 -540 -110 {lab=lo3_p}
N -540 -110 -380 -110 {lab=lo3_p}
N -380 -110 -220 -110 {lab=lo3_p}
N -220 -110 -30 -110 {lab=lo3_p}
N -700 -110 -700 -220 {lab=lo3_p}
N -700 0 -660 0 {lab=gnd}
N -540 0 -500 0 {lab=gnd}
N -380 0 -340 0 {lab=gnd}
N -220 0 -180 0 {lab=gnd}
N 1110 -60 1200 -60 {lab=lo_in_n}
N 940 -60 1050 -60 {lab=base_n}
N 840 -60 940 -60 {lab=base_n}
N 740 -60 840 -60 {lab=base_n}
N 580 -60 740 -60 {lab=base_n}
N 420 -60 580 -60 {lab=base_n}
N 260 -60 420 -60 {lab=base_n}
N 740 0 740 -60 {lab=base_n}
N 580 0 580 -60 {lab=base_n}
N 420 0 420 -60 {lab=base_n}
N 260 0 260 -60 {lab=base_n}
N 940 -60 940 40 {lab=base_n}
N 940 100 940 140 {lab=pair_bias}
N 700 -30 700 -110 {lab=lo3_n}
N 540 -30 540 -110 {lab=lo3_n}
N 380 -30 380 -110 {lab=lo3_n}
N 220 -30 220 -110 {lab=lo3_n}
N 540 -110 700 -110 {lab=lo3_n}
N 380 -110 540 -110 {lab=lo3_n}
N 220 -110 380 -110 {lab=lo3_n}
N 30 -110 220 -110 {lab=lo3_n}
N 700 -110 700 -220 {lab=lo3_n}
N 660 0 700 0 {lab=gnd}
N 500 0 540 0 {lab=gnd}
N 340 0 380 0 {lab=gnd}
N 180 0 220 0 {lab=gnd}
N -700 30 -700 80 {lab=tail_top}
N -540 30 -540 80 {lab=tail_top}
N -380 30 -380 80 {lab=tail_top}
N -220 30 -220 80 {lab=tail_top}
N 220 30 220 80 {lab=tail_top}
N 380 30 380 80 {lab=tail_top}
N 540 30 540 80 {lab=tail_top}
N 700 30 700 80 {lab=tail_top}
N -700 80 -540 80 {lab=tail_top}
N -540 80 -380 80 {lab=tail_top}
N -380 80 -220 80 {lab=tail_top}
N -220 80 0 80 {lab=tail_top}
N 0 80 220 80 {lab=tail_top}
N 220 80 380 80 {lab=tail_top}
N 380 80 540 80 {lab=tail_top}
N 540 80 700 80 {lab=tail_top}
N 0 80 0 130 {lab=tail_top}
N 0 130 120 130 {lab=tail_top}
N 0 130 0 160 {lab=tail_top}
N 0 220 0 250 {lab=tail_bot}
N 0 250 120 250 {lab=tail_bot}
N 0 250 0 280 {lab=tail_bot}
N 0 340 0 400 {lab=gnd}
N -3200 20 -3080 20 {lab=bias}
N -3080 20 -2970 20 {lab=bias}
N -3080 70 -3080 20 {lab=bias}
N -2970 100 -2970 20 {lab=bias}
N -3040 100 -2970 100 {lab=bias}
N -2970 100 -2900 100 {lab=bias}
N -3080 100 -3120 100 {lab=gnd}
N -2860 100 -2820 100 {lab=gnd}
N -3080 130 -3080 200 {lab=replica_emitter}
N -2860 130 -2860 200 {lab=mirror_emitter}
N -2860 -50 -2860 0 {lab=shift}
N -2860 0 -2860 70 {lab=shift}
N -2860 0 -2420 0 {lab=shift}
N -2380 0 -2340 0 {lab=gnd}
N -2380 -30 -2380 -90 {lab=regulator}
N -2380 -140 -2380 -90 {lab=regulator}
N -2220 -140 -2220 -90 {lab=regulator}
N -2060 -140 -2060 -90 {lab=regulator}
N -1900 -140 -1900 -90 {lab=regulator}
N -2380 -90 -2220 -90 {lab=regulator}
N -2220 -90 -2060 -90 {lab=regulator}
N -2060 -90 -1900 -90 {lab=regulator}
N -2380 -170 -2340 -170 {lab=gnd}
N -2220 -170 -2180 -170 {lab=gnd}
N -2060 -170 -2020 -170 {lab=gnd}
N -1900 -170 -1860 -170 {lab=gnd}
N -2420 -170 -2420 -240 {lab=pair_bias}
N -2260 -170 -2260 -240 {lab=pair_bias}
N -2100 -170 -2100 -240 {lab=pair_bias}
N -1940 -170 -1940 -240 {lab=pair_bias}
N -2380 -200 -2380 -240 {lab=pair_bias}
N -2220 -200 -2220 -240 {lab=pair_bias}
N -2060 -200 -2060 -240 {lab=pair_bias}
N -1900 -200 -1900 -240 {lab=pair_bias}
N -2860 -240 -2420 -240 {lab=pair_bias}
N -2420 -240 -2380 -240 {lab=pair_bias}
N -2380 -240 -2260 -240 {lab=pair_bias}
N -2260 -240 -2220 -240 {lab=pair_bias}
N -2220 -240 -2100 -240 {lab=pair_bias}
N -2100 -240 -2060 -240 {lab=pair_bias}
N -2060 -240 -1940 -240 {lab=pair_bias}
N -1940 -240 -1900 -240 {lab=pair_bias}
N -1900 -240 -1800 -240 {lab=pair_bias}
N -1800 -240 -1720 -240 {lab=pair_bias}
N -2860 -110 -2860 -240 {lab=pair_bias}
N -2860 -300 -2860 -240 {lab=pair_bias}
N -1800 -240 -1800 -30 {lab=pair_bias}
N -3200 -440 -2860 -440 {lab=vcc}
N -2860 -360 -2860 -440 {lab=vcc}
N -3080 260 -3080 400 {lab=gnd}
N -2860 260 -2860 400 {lab=gnd}
N -2380 30 -2380 400 {lab=gnd}
N -1800 30 -1800 400 {lab=gnd}
N -3200 400 -3080 400 {lab=gnd}
N -3080 400 -2860 400 {lab=gnd}
N -2860 400 -2380 400 {lab=gnd}
N -2380 400 -1800 400 {lab=gnd}
N -1800 400 0 400 {lab=gnd}
C {ipin.sym} -1200 -60 0 0 {name=p1 lab=lo_in_p}
C {ipin.sym} 1200 -60 0 1 {name=p2 lab=lo_in_n}
C {iopin.sym} -700 -220 3 0 {name=p3 lab=lo3_p}
C {iopin.sym} 700 -220 3 0 {name=p4 lab=lo3_n}
C {iopin.sym} 120 130 0 0 {name=p5 lab=tail_top}
C {iopin.sym} 120 250 0 0 {name=p6 lab=tail_bot}
C {iopin.sym} -3200 -440 0 1 {name=p7 lab=vcc}
C {iopin.sym} -3200 400 0 1 {name=p8 lab=gnd}
C {iopin.sym} -3200 20 0 1 {name=p9 lab=bias}
C {sg13g2_pr/cap_cmim.sym} -1080 -60 3 0 {name=XC1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {dc block: 1 pF, 8 ohm at 20 GHz} -1180 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} -940 -60 0 0 {name=l1 lab=base_p}
C {sg13g2_pr/rppd.sym} -940 70 0 1 {name=XR1 w=4e-6 l=0.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm termination} -1140 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -940 140 0 0 {name=l2 lab=pair_bias}
C {sg13g2_pr/cap_cmim.sym} 1080 -60 1 0 {name=XC2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {dc block: 1 pF, 8 ohm at 20 GHz} 990 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1050 -60 0 0 {name=l3 lab=base_n}
C {sg13g2_pr/rppd.sym} 940 70 0 0 {name=XR2 w=4e-6 l=0.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm termination} 960 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 140 0 1 {name=l4 lab=pair_bias}
C {sg13g2_pr/npn13G2.sym} -720 0 0 0 {name=XQ1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -560 0 0 0 {name=XQ1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=XQ1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -240 0 0 0 {name=XQ1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -660 0 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} -500 0 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} -340 0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} -180 0 0 1 {name=l8 lab=gnd}
T {pair half: 4.5 mA peak over four emitters} -660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 1 {name=XQ2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 0 0 1 {name=XQ2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 0 0 1 {name=XQ2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 1 {name=XQ2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=gnd}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=gnd}
T {pair half: 4.5 mA peak over four emitters} 240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -110 3 0 {name=XC4 model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
T {tunes the load coils to 60 GHz} -200 -90 0 0 0.2 0.2 {}
T {with the drawn wiring} -200 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 190 0 0 {name=XC3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {tunes the tail coil to 40 GHz} -210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 310 0 0 {name=XR3 w=4e-6 l=2.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {tail: 180 ohm, flat over temperature: about 4.5 mA in limiting} -290 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -3060 100 0 1 {name=XQ3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -3120 100 0 0 {name=l13 lab=gnd}
T {vbe replica: 100 uA} -3260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2880 100 0 0 {name=XQ4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2820 100 0 1 {name=l14 lab=gnd}
T {mirror: 100 uA into the level shift} -2840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -3080 230 0 1 {name=XR4 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} -3080 200 0 0 {name=l15 lab=replica_emitter}
T {1 kohm: pin near 0.9 V} -3260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2860 230 0 0 {name=XR5 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} -2860 200 0 0 {name=l16 lab=mirror_emitter}
T {matches the replica resistor} -2840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2860 -80 0 0 {name=XR6 w=1e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {pair bias 0.65 V above one vbe: pair vce 1.38 V at 1.89 V and -20 C} -3140 -100 0 0 0.2 0.2 {}
C {lab_wire.sym} -2420 0 0 0 {name=l17 lab=shift}
C {sg13g2_pr/npn13G2.sym} -2400 0 0 0 {name=XQ5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2340 0 0 1 {name=l18 lab=gnd}
T {shunt regulator for the pair bias} -2360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -2400 -170 0 0 {name=XQ6A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -2240 -170 0 0 {name=XQ6B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -2080 -170 0 0 {name=XQ6C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1920 -170 0 0 {name=XQ6D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -2340 -170 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} -2180 -170 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} -2020 -170 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} -1860 -170 0 1 {name=l22 lab=gnd}
C {lab_wire.sym} -1900 -90 0 0 {name=l23 lab=regulator}
T {diode of four emitters: regulator vce near 0.6 V, low vbc} -2140 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2860 -330 0 0 {name=XR7 w=1e-6 l=3.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {feeds the regulator, 0.2 to 0.5 mA} -2840 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1800 0 0 0 {name=XC5 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {2 pF decoupling} -1780 70 0 0 0.2 0.2 {}
C {lab_pin.sym} -1720 -240 0 1 {name=l24 lab=pair_bias}
