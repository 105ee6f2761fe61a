v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ifm_p dir=in}
T {ifm_p} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ifm_n dir=in}
T {ifm_n} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tone_in dir=in}
T {tone_in} -75 -46 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=gp dir=out}
T {gp} 75 -106 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=gn dir=out}
T {gn} 75 -86 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=fb_p dir=in}
T {fb_p} 75 54 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=fb_n dir=in}
T {fb_n} 75 34 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ref dir=out}
T {ref} 75 -26 0 1 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pre dir=in}
T {pre} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pre_b dir=in}
T {pre_b} -75 34 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=hold dir=in}
T {hold} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=hold_b dir=in}
T {hold_b} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ibias dir=in}
T {ibias} -75 114 0 0 0.15 0.15 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd_if dir=inout}
T {vdd_if} 5 -136 0 0 0.15 0.15 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=gnd dir=inout}
T {gnd} 5 126 0 0 0.15 0.15 {}
T {@symname} 20 -165 0 0 0.2 0.2 {}
T {@name} 20 145 0 0 0.2 0.2 {}
