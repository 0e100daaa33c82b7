* host reference: bandgap across an rppd resistor, its current copied into iref
.subckt host_ref iref vss
vbg bg vss dc 1.2
xr bg sense vss rppd w=1u l=46.45u b=0 m=1
vsense sense vss dc 0
fcopy vss iref vsense 1
.ends host_ref
