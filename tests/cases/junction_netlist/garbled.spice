* junction with a garbled area
.subckt core a b
X0 a b sky130_fd_pr__diode_pw2nd_11v0 perim=12.64 area=9.98.56
.ends
