* coil
.subckt coil a b
.param l=1n q=10 f0=13e9
L1 a mid {l}
R1 mid b {2*3.14159265*f0*l/q}
.ends coil
