v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -240 960 -240 {lab=vdd_if}
N 0 240 960 240 {lab=gnd}
N 0 0 200 0 {lab=en}
N 80 0 80 80 {lab=en}
N 80 140 80 240 {lab=gnd}
N 80 110 100 110 {lab=gnd}
N 100 110 100 140 {lab=gnd}
N 100 140 80 140 {lab=gnd}
N 200 -80 200 80 {lab=en}
N 200 -80 220 -80 {lab=en}
N 200 80 220 80 {lab=en}
N 260 -50 260 50 {lab=en_b}
N 260 -110 260 -240 {lab=vdd_if}
N 260 -80 280 -80 {lab=vdd_if}
N 280 -80 280 -110 {lab=vdd_if}
N 280 -110 260 -110 {lab=vdd_if}
N 260 110 260 240 {lab=gnd}
N 260 80 280 80 {lab=gnd}
N 280 80 280 110 {lab=gnd}
N 280 110 260 110 {lab=gnd}
N 260 0 340 0 {lab=en_b}
N 340 0 340 -180 {lab=en_b}
N 340 -180 800 -180 {lab=en_b}
N 520 -180 520 -80 {lab=en_b}
N 520 -80 580 -80 {lab=en_b}
N 420 0 620 0 {lab=in}
N 620 -50 620 50 {lab=in}
N 620 -110 760 -110 {lab=out}
N 760 -110 760 110 {lab=out}
N 760 110 620 110 {lab=out}
N 760 0 960 0 {lab=out}
N 800 -180 800 110 {lab=en_b}
N 800 110 820 110 {lab=en_b}
N 860 0 860 80 {lab=out}
N 860 140 860 240 {lab=gnd}
N 860 110 880 110 {lab=gnd}
N 880 110 880 140 {lab=gnd}
N 880 140 860 140 {lab=gnd}
N 620 -80 640 -80 {lab=vdd_if}
N 640 -80 640 -240 {lab=vdd_if}
N 620 80 640 80 {lab=gnd}
N 640 80 640 240 {lab=gnd}
C {ipin.sym} 420 0 0 0 {name=p1 lab=in}
C {opin.sym} 960 0 0 0 {name=p2 lab=out}
C {ipin.sym} 0 0 0 0 {name=p3 lab=en}
C {iopin.sym} 0 -240 0 1 {name=p4 lab=vdd_if}
C {iopin.sym} 0 240 0 1 {name=p5 lab=gnd}
C {lab_wire.sym} 310 0 0 0 {name=l5 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 110 0 0 {name=XM6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 40 110 0 0 {name=l1 lab=vdd_if}
T {weak pull-down:
off when en floats} 100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=XM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=XM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {en inverter} 290 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=XM4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
T {pass gate, p side: settles
the 20 pF meter within
the detector bench} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=XM3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 580 80 0 0 {name=l4 lab=en}
T {pass gate, n side: the 0 V tone
needs it; wide for det near
mid-rail at slow_cold} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 110 0 0 {name=XM5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {shunt holds out
at 0 V while off} 890 160 0 0 0.2 0.2 {}
