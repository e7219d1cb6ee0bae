* ============================================================================
* mid_pump.spice  -  three-stage Dickson pump from VDD to Vmid
* ============================================================================

* ----------------------------------------------------------------------------
* Precharge gate level shifter, powered from vmid
* ----------------------------------------------------------------------------
.subckt mid_pump_shifter vdd vss precharge vmid gate
xinv_n  precharge_b precharge vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p  precharge_b precharge vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpull_on  gate  precharge   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xpull_off other precharge_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xhold_on  gate  other       vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1   ad=0.6 as=0.6 pd=3.2 ps=3.2
xhold_off other gate        vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1   ad=0.6 as=0.6 pd=3.2 ps=3.2
* 5 V NMOS sees only a 1.62 V gate at ss_cold, so the latch PMOS are long and narrow

* wire load
cw1 precharge_b vss 2f
cw2 other       vss 2f
.ends mid_pump_shifter

* ----------------------------------------------------------------------------
* Mid pump
* ----------------------------------------------------------------------------
.subckt mid_pump vdd vss phi1 phi2 precharge vmid

* diode chain
xd1 vdd   vdd   node1 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xd2 node1 node1 node2 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xd3 node2 node2 node3 vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xd4 node3 node3 vmid  vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
* 20/1 um, 36 uA at 0.5 V forward in the first stage at ss_cold, under 10 nA reverse at ff_hot

* stage capacitors, bottom plate on the clock side
xc1 node1 phi1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
xc2 node2 phi2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
xc3 node3 phi1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
* 55 x 1.82 pF = 100 pF a stage, 15 kOhm output resistance at 2 MHz

* bottom-plate estimate
* Metal 3 over field at 12.4 aF/um2 and 41 aF/um edge under a 55-cell array
* comes to 0.8 pF (1.0 pF at the high capacitance corner), taken as 1.0 pF.
cbottom1 phi1 vss 1.0p
cbottom2 phi2 vss 1.0p
cbottom3 phi1 vss 1.0p

* reservoir
xreservoir vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110
* 200 pF with the regulator carries the 300 pC taken by each output edge

* precharge switch
xshifter vdd vss precharge vmid precharge_gate mid_pump_shifter
xprecharge vmid precharge_gate vdd vmid sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
* 10/0.5 um, 2 kOhm at ss_cold, 0.4 us into the reservoir

* wire load
cw1 node1          vss 50f
cw2 node2          vss 50f
cw3 node3          vss 50f
cw4 precharge_gate vss 5f
.ends mid_pump
