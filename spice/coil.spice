* lumped coil, Q = 12 at its working frequency f0
.subckt coil a b l=100p f0=60e9
l1 a mid {l}
r1 mid b {6.283185307*f0*l/12}
.ends coil
