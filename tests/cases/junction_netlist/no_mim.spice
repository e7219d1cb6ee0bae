* junction without a MIM
.subckt core node1 node2 vss
X0 node1 node2 sky130_fd_pr__diode_pw2nd_11v0 perim=12.64 area=9.9856
C2 node1 vss 36.85f
.ends
