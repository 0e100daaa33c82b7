* four npn13G2 cascodes matched as one stage, on one regulated rail
.subckt gain_stage in out vcc vss vbn
xcore in out vcc vss vbn rail rail gain_stage_core
.ends gain_stage

* the stage with the rail's sense line as a pin, so that the regulator bench can open the loop there
.subckt gain_stage_core in out vcc vss vbn rail sense
xrail vbn rail sense vcc vss gain_rail

* input dc block, 1.4 pF: nearly a short at 140 GHz
xcin in a1 cap_cmim w=30.41u l=30.41u m=1
xcell1 a1 c1 rail vss gain_stage_cell1

* interstage matches: collector coil, 6 fF series cap, next cell's shunt coil
* such small caps make the match depend on the wire loads below, so it must be tuned again once drawn
xc1 c1 a2 cap_cmim w=1.97u l=1.97u m=1
xcell2 a2 c2 rail vss gain_stage_cell2
xc2 c2 a3 cap_cmim w=1.93u l=1.93u m=1
xcell3 a3 c3 rail vss gain_stage_cell3
xc3 c3 a4 cap_cmim w=1.88u l=1.88u m=1
xcell4 a4 c4 rail vss gain_stage_cell4

* output match, 14 fF and 960 pH, tuned on the netlists for S22 at ss_hot and ff_cold; the coil holds out at 0 V
xcout c4 out cap_cmim w=3.06u l=3.06u m=1
xlout out vss coil l=960p

* estimated wire loads: 20 um of top metal at each collector, 30 um to each coupling cap
cwc1 c1 vss 2f
cwc2 c2 vss 2f
cwc3 c3 vss 2f
cwc4 c4 vss 2f
cwa2 a2 vss 3f
cwa3 a3 vss 3f
cwa4 a4 vss 3f
.ends gain_stage_core

* one cell with its coils: lead to the base, shunt to the bias node, collector to the rail
* the rppd shunt loads the collector for stability at ff_cold
.subckt gain_section a c rail vss ls=3p lb=80p lc=100p lsh=20u
xls a b coil l={ls}
xlb a nb coil l={lb}
xcore b c nb rail vss gain_cell
xlc c rail coil l={lc}
xrsh c rail vss rppd w=0.5u l={lsh} b=0 m=1
.ends gain_section

* last cell: its rsil load (about 730 ohm) holds the output match at every corner, loading ff_cold most and ss_hot least
.subckt gain_output a c rail vss ls=3p lb=80p lc=80p lsh=50u
xls a b coil l={ls}
xlb a nb coil l={lb}
xcore b c nb rail vss gain_cell
xlc c rail coil l={lc}
xrsh c rail vss rsil w=0.5u l={lsh} b=0 m=1
.ends gain_output

* cell values from the stage model at all four corners, for the chain's worst state at ss_hot
* each is used once in the stage and once alone in the gain_stage bench; shunts of 11 to 13 kohm keep each cell's mu above 1.08 at ff_cold
.subckt gain_stage_cell1 a c rail vss
xs a c rail vss gain_section ls=25.5p lb=81.0p lc=81.9p lsh=21.8u
.ends gain_stage_cell1

.subckt gain_stage_cell2 a c rail vss
xs a c rail vss gain_section ls=3.2p lb=75.0p lc=80.7p lsh=25.5u
.ends gain_stage_cell2

.subckt gain_stage_cell3 a c rail vss
xs a c rail vss gain_section ls=3.3p lb=66.7p lc=84.3p lsh=20.6u
.ends gain_stage_cell3

.subckt gain_stage_cell4 a c rail vss
xs a c rail vss gain_output ls=3.1p lb=77.8p lc=69.2p lsh=52.0u
.ends gain_stage_cell4
