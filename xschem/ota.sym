v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -140 60 -140 60 140 -60 140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
T {in_p} -55 -126 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=in_p dir=in}
L 4 -80 -100 -60 -100 {}
T {in_n} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=in_n dir=in}
L 4 -80 -80 -60 -80 {}
T {ref} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ref dir=in}
L 4 -80 -60 -60 -60 {}
T {hold} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=hold dir=in}
L 4 -80 -40 -60 -40 {}
T {hold_b} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=hold_b dir=in}
L 4 -80 -20 -60 -20 {}
T {bias} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bias dir=in}
L 4 60 -120 80 -120 {}
T {cm_in} 55 -126 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=cm_in dir=in}
L 4 60 -100 80 -100 {}
T {out_p} 55 -106 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=out_p dir=out}
L 4 60 -80 80 -80 {}
T {out_n} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=out_n dir=out}
L 4 60 -60 80 -60 {}
T {cm_out} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=cm_out dir=out}
L 4 60 -40 80 -40 {}
T {vdd} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 4 60 -20 80 -20 {}
T {gnd} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=gnd dir=inout}
T {@symname} -30 -160 0 0 0.2 0.2 {}
T {@name} -30 145 0 0 0.2 0.2 {}
