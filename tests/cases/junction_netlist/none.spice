* no junction
.subckt core a b
X1 a b sky130_fd_pr__cap_mim_m3_1 l=45 w=45
.ends
