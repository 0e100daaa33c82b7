* five npn13G2 cascodes matched as one stage; collectors on the regulated rail, cascode bases on vcas above it
.subckt gain_stage in out vcc vss vbn
xcore in out vcc vss vbn rail rail vcas gain_stage_core
.ends gain_stage

* the stage with the rail's sense line as a pin, so that the regulator bench can open its loop there
.subckt gain_stage_core in out vcc vss vbn rail sense vcas
xrail vbn rail sense vcas vcc vss gain_rail

* input dc block, 1.4 pF: nearly a short at 140 GHz
xcin in a1 cap_cmim w=30.41u l=30.41u m=1
xcell1 a1 c1 rail vcas vss gain_stage_cell1

* interstage: collector coil to the rail, series cap, next cell's coils
xc1 c1 a2 cap_cmim w=2.14u l=2.14u m=1
xcell2 a2 c2 rail vcas vss gain_stage_cell2
xc2 c2 a3 cap_cmim w=2.39u l=2.39u m=1
xcell3 a3 c3 rail vcas vss gain_stage_cell3
xc3 c3 a4 cap_cmim w=2.24u l=2.24u m=1
xcell4 a4 c4 rail vcas vss gain_stage_cell4
xc4 c4 a5 cap_cmim w=2.17u l=2.17u m=1
xcell5 a5 c5 rail vcas vcc vss gain_stage_cell5

* output match; the detector's tap sits on out
xcout c5 out cap_cmim w=3.09u l=3.09u m=1
xlout out vss coil l=655p

* estimated wire loads: 20 um of top metal at each collector, 30 um to each coupling cap
cwc1 c1 vss 2f
cwc2 c2 vss 2f
cwc3 c3 vss 2f
cwc4 c4 vss 2f
cwc5 c5 vss 2f
cwa2 a2 vss 3f
cwa3 a3 vss 3f
cwa4 a4 vss 3f
cwa5 a5 vss 3f
.ends gain_stage_core

* one cell with its coils: lead to the base, shunt to the bias node, collector to the cell's own decoupled rail
* the rppd shunt loads the collector for stability at ff_cold
.subckt gain_section a c rail vcas vss ls=3p lb=80p lc=100p lsh=20u
xls a b coil l={ls}
xlb a nb coil l={lb}
xcore b c nb rail vss vcas rl gain_cell
xlc c rl coil l={lc}
xrsh c rl vss rppd w=0.5u l={lsh} b=0 m=1
.ends gain_section

* last cell: its collector returns to vcc, so that its cascode device has reverse bias and the output swing it needs
* to stay out of compression at ss_cold; its rsil load holds the output match at every corner
.subckt gain_output a c rail vcas vcc vss ls=3p lb=80p lc=80p lsh=50u
xls a b coil l={ls}
xlb a nb coil l={lb}
xcore b c nb rail vss vcas rl gain_cell
xlc c vcc coil l={lc}
xrsh c vcc vss rsil w=0.5u l={lsh} b=0 m=1
xdec vcc vss cap_cmim w=30u l=30u m=1
.ends gain_output

* values from the stage model at all four corners, for the most gain at ss_hot
* each is used once in the stage and once alone in the gain_stage bench
.subckt gain_stage_cell1 a c rail vcas vss
xs a c rail vcas vss gain_section ls=60.4p lb=400.0p lc=81.3p lsh=18.0u
.ends gain_stage_cell1

.subckt gain_stage_cell2 a c rail vcas vss
xs a c rail vcas vss gain_section ls=1.0p lb=119.8p lc=77.6p lsh=13.0u
.ends gain_stage_cell2

.subckt gain_stage_cell3 a c rail vcas vss
xs a c rail vcas vss gain_section ls=1.9p lb=358.0p lc=79.9p lsh=16.7u
.ends gain_stage_cell3

.subckt gain_stage_cell4 a c rail vcas vss
xs a c rail vcas vss gain_section ls=1.0p lb=169.6p lc=82.4p lsh=16.4u
.ends gain_stage_cell4

.subckt gain_stage_cell5 a c rail vcas vcc vss
xs a c rail vcas vcc vss gain_output ls=1.1p lb=152.3p lc=69.8p lsh=25.6u
.ends gain_stage_cell5
