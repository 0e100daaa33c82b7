* two identical cascode cells, each matched to 50 ohm
.subckt gain_stage in out vcc vss vbn
xcell1 in mid vcc vss vbn gain_cell
xcell2 mid out vcc vss vbn gain_cell

* estimated wire load: 30 um of 5 um wide top metal between the cells
cwire mid vss 3f
.ends gain_stage
