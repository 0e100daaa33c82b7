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
.ends fine_line
