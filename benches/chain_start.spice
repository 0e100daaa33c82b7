* a start for the operating point of the chain instantiated as xdut: its bias input, the nodes of the regulators, the
* gate rail's (xdut.xrail) and the gain stage's rail and vcas (xdut.xgain.xcore.xrail), and the node between the two HBTs of each
* gain cell's cascode, which floats while both start off (hbt_start.ngs). From a cold start Newton's first attempt
* fails and gmin stepping takes about 300 iterations a state. Once its first state is solved so, a deck sources
* chain_start.ngs, which sets the parameters below to the voltages found, turns the start on, resets the circuit,
* keeping its mismatch sample (and at 85 C then starts the HBTs off, hbt_start.ngs): each later state then
* converges by Newton alone in about 20 iterations, to the same point. A start some 20 mV off already fails, and
* nodesets slow gmin stepping, so they stand only while the start is on; the values below only hold the place.
.param start_on=0
.param start_iref=0.92
.param start_vgh=1.03 start_gate_pg=0.73 start_gate_pref=0.61 start_gate_tail=0.96 start_gate_da=0.60
+ start_gate_ea=0.52 start_gate_fb=0.35 start_gate_r=0.36 start_gate_s1=0.69
.param start_rail=1.20 start_vcas=1.375 start_rail_pg=0.73 start_rail_p0=0.67 start_rail_tail=1.23 start_rail_da=0.25
+ start_rail_db=0.25 start_rail_fb=0.39 start_rail_vref=0.39 start_rail_ca=0.5 start_rail_xc=0.39 start_rail_na=0.18
+ start_rail_nb=0.18 start_rail_n2=0.18 start_rail_n3=0.18 start_rail_m3=0.8 start_rail_cb=0.7 start_rail_ctail=1.24
+ start_rail_cs=1.375 start_rail_st=0.01
.param start_cell1_rl=1.19 start_cell2_rl=1.19 start_cell3_rl=1.19 start_cell4_rl=1.19 start_cell5_rl=1.19
.param start_cell1_m=0.47 start_cell2_m=0.47 start_cell3_m=0.47 start_cell4_m=0.47 start_cell5_m=0.47
.if (start_on == 1)
.nodeset v(iref)={start_iref}
.nodeset v(xdut.vgh)={start_vgh} v(xdut.xrail.pg)={start_gate_pg} v(xdut.xrail.pref)={start_gate_pref}
+ v(xdut.xrail.tail)={start_gate_tail} v(xdut.xrail.da)={start_gate_da} v(xdut.xrail.ea)={start_gate_ea}
+ v(xdut.xrail.fb)={start_gate_fb} v(xdut.xrail.r)={start_gate_r} v(xdut.xrail.s1)={start_gate_s1}
.nodeset v(xdut.xgain.rail)={start_rail} v(xdut.xgain.vcas)={start_vcas} v(xdut.xgain.xcore.xrail.pg)={start_rail_pg}
+ v(xdut.xgain.xcore.xrail.p0)={start_rail_p0} v(xdut.xgain.xcore.xrail.tail)={start_rail_tail}
+ v(xdut.xgain.xcore.xrail.da)={start_rail_da} v(xdut.xgain.xcore.xrail.db)={start_rail_db}
+ v(xdut.xgain.xcore.xrail.fb)={start_rail_fb} v(xdut.xgain.xcore.xrail.vref)={start_rail_vref}
+ v(xdut.xgain.xcore.xrail.ca)={start_rail_ca} v(xdut.xgain.xcore.xrail.xc)={start_rail_xc}
+ v(xdut.xgain.xcore.xrail.na)={start_rail_na} v(xdut.xgain.xcore.xrail.nb)={start_rail_nb}
+ v(xdut.xgain.xcore.xrail.n2)={start_rail_n2} v(xdut.xgain.xcore.xrail.n3)={start_rail_n3}
+ v(xdut.xgain.xcore.xrail.m3)={start_rail_m3} v(xdut.xgain.xcore.xrail.cb)={start_rail_cb}
+ v(xdut.xgain.xcore.xrail.ctail)={start_rail_ctail} v(xdut.xgain.xcore.xrail.cs)={start_rail_cs}
+ v(xdut.xgain.xcore.xrail.st)={start_rail_st}
.nodeset v(xdut.xgain.xcore.xcell1.xs.rl)={start_cell1_rl} v(xdut.xgain.xcore.xcell2.xs.rl)={start_cell2_rl}
+ v(xdut.xgain.xcore.xcell3.xs.rl)={start_cell3_rl} v(xdut.xgain.xcore.xcell4.xs.rl)={start_cell4_rl}
+ v(xdut.xgain.xcore.xcell5.xs.rl)={start_cell5_rl}
.nodeset v(xdut.xgain.xcore.xcell1.xs.xcore.m)={start_cell1_m} v(xdut.xgain.xcore.xcell2.xs.xcore.m)={start_cell2_m}
+ v(xdut.xgain.xcore.xcell3.xs.xcore.m)={start_cell3_m} v(xdut.xgain.xcore.xcell4.xs.xcore.m)={start_cell4_m}
+ v(xdut.xgain.xcore.xcell5.xs.xcore.m)={start_cell5_m}
.endif
