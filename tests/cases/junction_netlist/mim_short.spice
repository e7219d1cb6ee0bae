* plate coupling below the overlap term
.subckt core node1 node2 middle vss
X0 node1 node2 sky130_fd_pr__diode_pw2nd_11v0 perim=12.64 area=9.9856
X1 node2 middle sky130_fd_pr__cap_mim_m3_1 l=63 w=63
C0 node2 middle 300f
C2 node1 vss 36.85f
.ends
