* two junctions and a MIM, extracted by Magic
.subckt core a b c vss
X0 a b sky130_fd_pr__diode_pw2nd_11v0 perim=12.64 area=9.9856
X1 b c sky130_fd_pr__cap_mim_m3_1 l=45 w=45
X2 b c sky130_fd_pr__diode_pw2nd_11v0 perim=8 area=4
C0 a vss 7.6f
.ends
