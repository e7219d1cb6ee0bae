* sky130_fd_sc_hd__dfrtp_1, a short stand-in written for the tests
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 Q VGND 1e-16
.ends sky130_fd_sc_hd__dfrtp_1
