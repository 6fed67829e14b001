* Lumped coil, Q = 15 at 2.45 GHz
.subckt coil a b l=1n
* series loss from the coil's Q at the band centre
L1 a mid {l}
R1 mid b {2*3.14159265*2.45e9*l/15}
.ends coil
