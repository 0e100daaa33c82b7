* line_core, extracted by Magic
.subckt line_core n1 n2 b0 vgh vss
X0 vss vss vss vss sg13_lv_nmos ad=1.33p pd=7.38u as=0 ps=0 w=7u l=0.13u pre_layout=0
X1 d1 g1 vss vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X2 vss g1 d1 vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u
+ l=0.13u pre_layout=0 rfmode=0
X3 n1 d1 cap_cmim l=2.35u w=2.35u
X4 vss vss cap_cmim l=2.35u w=2.35u
X5 d2 g2 vss vss sg13_lv_nmos w=14u l=0.13u pre_layout=0 rfmode=1
X6 n2 d2 cap_cmim l=2.35u w=2.35u
X7 gb0 bn0 vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X8 gb0 bn0 vgh vgh sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 d1 vss vss rhigh l=7u w=0.5u
X10 g1 gb0 vss rppd l=5.6u w=0.5u
Cw1 d1 vss 2.87f
.ends line_core
