* fine phase line
.subckt fine_line in out b0 b1 b2 b3 vgh vss
.param lsection=130p
* 130 pH sections with the drawn 7.3 fF units keep the line off its bragg cutoff at cap wcs

xl1 in n1 coil l={lsection/2}
xl2 n1 n2 coil l={lsection}
xl3 n2 n3 coil l={lsection}
xl4 n3 n4 coil l={lsection}
xl5 n4 out coil l={lsection/2}

xcore n1 n2 n3 n4 b0 b1 b2 b3 vgh vss line_core
.ends fine_line
