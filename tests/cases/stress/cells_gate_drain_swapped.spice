* two rated devices and a capacitor inside one block
.subckt block top middle bottom vss
XM1 middle top bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XM2 middle bottom inner vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XC1 top inner sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XN1 inner inner bottom vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1
.ends block
