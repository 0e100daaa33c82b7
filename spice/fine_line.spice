* fine phase line
.subckt fine_line in out b0 b1 b2 b3 vgh vss
.param lsection=170p
* 170 pH sections with 5 fF units lose about 0.5 dB less at code 15 than 105 pH with 8.3 fF at equal range

xl1 in n1 coil l={lsection/2}
xl2 n1 n2 coil l={lsection}
xl3 n2 n3 coil l={lsection}
xl4 n3 n4 coil l={lsection}
xl5 n4 out coil l={lsection/2}

xcore n1 n2 n3 n4 b0 b1 b2 b3 vgh vss line_core

* wire load per bank node: about 30 um of top-metal line node and the four
* unit cap leads, at roughly 0.1 fF/um
cw1 n1 vss 3f
cw2 n2 vss 3f
cw3 n3 vss 3f
cw4 n4 vss 3f
.ends fine_line
