* lumped coil or line section, Q = 15 at 140 GHz
.subckt coil a b l=100p q=15 f0=140e9
l1 a m {l}
r1 m b {6.283185307*f0*l/q}
.ends coil
