v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
P 4 4 -40 -80 40 0 -40 80 -40 -80 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in_p dir=in}
T {in_p} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_n dir=in}
T {in_n} -75 -46 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
T {ref} -75 -6 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=hold dir=in}
T {hold} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=hold_b dir=in}
T {hold_b} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bias dir=in}
T {bias} -75 74 0 0 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=cm_in dir=in}
T {cm_in} 75 54 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out_p dir=out}
T {out_p} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out_n dir=out}
T {out_n} 75 -46 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=cm_out dir=out}
T {cm_out} 75 34 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 5 -96 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=gnd dir=inout}
T {gnd} 5 86 0 0 0.15 0.15 {}
T {@symname} 20 -125 0 0 0.2 0.2 {}
T {@name} 20 105 0 0 0.2 0.2 {}
