.subckt line_core n1 n2 b0 vgh vss
XC1 n1 d1 cap_cmim w=2.35e-6 l=2.35e-6 m=1
XM1 d1 g1 vss vss sg13_lv_nmos w=14u l=0.13u ng=2 m=1 rfmode=1
XC2 n2 d2 cap_cmim w=2.35e-6 l=2.35e-6 m=1
XM2 d2 g2 vss vss sg13_lv_nmos w=14u l=0.13u ng=2 m=1 rfmode=1
XMN1 gb0 bn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
