* lumped coil or line section, Q = 15 at 140 GHz; a bench may raise coil_q to see what the coils cost
.param coil_q=15
.subckt coil a b l=100p q={coil_q} f0=140e9
l1 a m {l}
r1 m b {6.283185307*f0*l/q}
.ends coil
