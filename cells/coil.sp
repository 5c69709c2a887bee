* coil
.subckt coil a b
.param l=1n
* series loss sets Q = 10 at 13 GHz
L1 a mid {l}
R1 mid b {2*3.14159265*13e9*l/10}
.ends coil
