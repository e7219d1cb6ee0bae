* sky130_fd_sc_hd__dfstp_1, a short stand-in written for the tests
.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
X0 Q SET_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
.ends sky130_fd_sc_hd__dfstp_1
