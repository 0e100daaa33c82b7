unit switch ron and coff at 140 ghz
.lib cornerMOSlv.lib mos_tt
.temp 27

.param width=28u fingers=4 vgh=1.0 rgate=3k

* two separate one-ports: s11 sees the switch with its gate on the source,
* s22 sees it with the gate behind the unit's gate resistor
vport1 d1 0 dc 0 ac 1 portnum 1 z0 50
vgate1 g1 0 dc {vgh}
xswitch1 d1 g1 0 0 sg13_lv_nmos w={width} l=0.13u ng={fingers} m=1 rfmode=1

vport2 d2 0 dc 0 ac 0 portnum 2 z0 50
vgate2 gs2 0 dc {vgh}
rgate2 gs2 g2 {rgate}
xswitch2 d2 g2 0 0 sg13_lv_nmos w={width} l=0.13u ng={fingers} m=1 rfmode=1

.control
set num_threads=1
let omega = 2*pi*140e9
let width_um = 28

sp lin 1 140e9 140e9
let z1_on = 50*(1+s_1_1)/(1-s_1_1)
let z2_on = 50*(1+s_2_2)/(1-s_2_2)

alter vgate1 dc = 0
alter vgate2 dc = 0
sp lin 1 140e9 140e9
let z1_off = 50*(1+s_1_1)/(1-s_1_1)
let z2_off = 50*(1+s_2_2)/(1-s_2_2)

* series equivalents, since the switch sits in series with the unit capacitor
let ron = real(sp1.z1_on)
let coff_ff = -1e15/(omega*imag(z1_off))
let ron_coff_fs = ron*coff_ff
let ron_ohm_um = ron*width_um
let coff_ff_per_um = coff_ff/width_um
let q_off = -imag(z1_off)/real(z1_off)
print ron coff_ff ron_coff_fs ron_ohm_um coff_ff_per_um q_off

let ron_rg = real(sp1.z2_on)
let coff_rg_ff = -1e15/(omega*imag(z2_off))
let ron_coff_rg_fs = ron_rg*coff_rg_ff
let q_off_rg = -imag(z2_off)/real(z2_off)
print ron_rg coff_rg_ff ron_coff_rg_fs q_off_rg
.endc
.end
