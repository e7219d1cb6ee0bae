* ============================================================================
* mid_pump.spice  -  two interleaved three-stage Dickson pumps to Vmid
* ============================================================================

* ----------------------------------------------------------------------------
* Precharge gate level shifter, powered from vmid
* ----------------------------------------------------------------------------
.subckt mid_pump_shifter vdd vss precharge vmid gate
xinv_n    precharge_b precharge   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p    precharge_b precharge   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Pull-down to load ratio is 19 to 1 at ss_cold with vmid at 3.3 V and vdd at
* 1.62 V (304 uA against 16 uA, each at half of vmid across it), so the latch
* flips on the first edge of precharge also from a regulated vmid.
xpull_on  gate        precharge   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=2.4  as=2.4  pd=9.2  ps=9.2
xpull_off other       precharge_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=2.4  as=2.4  pd=9.2  ps=9.2
xhold_on  gate        other       vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.25 as=0.25 pd=2.04 ps=2.04
xhold_off other       gate        vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.25 as=0.25 pd=2.04 ps=2.04

* wire load
cw1 precharge_b vss 2f
cw2 other       vss 2f
.ends mid_pump_shifter

* ----------------------------------------------------------------------------
* Half pump
* ----------------------------------------------------------------------------
* One of two equal Dickson chains. The second chain is clocked half a period
* after the first, so each packet into vmid is half of the whole pump's.
.subckt mid_pump_half vdd vss plate_odd plate_even vmid

* diode chain
* 10/1 um native devices, half of the 36 uA at 0.5 V forward of one full
* stage at ss_cold
xd1 vdd   vdd   node1 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xd2 node1 node1 node2 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xd3 node2 node2 node3 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xd4 node3 node3 vmid  vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* stage capacitors, bottom plate on the clock side
* 28 x 1.82 pF = 51 pF a stage, two halves give 15 kOhm at 2 MHz
xc1 node1 plate_odd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
xc2 node2 plate_even sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
xc3 node3 plate_odd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28

* bottom-plate estimate
* Metal 3 over field at 12.4 aF/um2 and 41 aF/um edge under a 28-cell array
* comes to 0.4 pF (0.5 pF at the high capacitance corner), taken as 0.5 pF,
* which is 1.0 % of a stage.
cbottom1 plate_odd  vss 0.5p
cbottom2 plate_even vss 0.5p
cbottom3 plate_odd  vss 0.5p

* wire load
cw1 node1 vss 25f
cw2 node2 vss 25f
cw3 node3 vss 25f
.ends mid_pump_half

* ----------------------------------------------------------------------------
* Mid pump
* ----------------------------------------------------------------------------
.subckt mid_pump vdd vss phi1 phi2 phi1_shifted phi2_shifted precharge vmid

* two interleaved halves
xfirst   vdd vss phi1         phi2         vmid mid_pump_half
xshifted vdd vss phi1_shifted phi2_shifted vmid mid_pump_half

* reservoir
* 200 pF of MIM stacked over 302 pF of 5 V gate oxide in the same footprint,
* so one half-pump packet moves vmid by at most 0.1 V at ff_hot.
xreservoir vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110
xmoscap    vss vmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 m=260 ad=10 as=10 pd=41 ps=41

* precharge switch
* 10/0.5 um, 2 kOhm at ss_cold, 1 us into the reservoir
xshifter   vdd vss precharge vmid precharge_gate mid_pump_shifter
xprecharge vmid precharge_gate vdd vmid sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2

* wire load
cw4 precharge_gate vss 5f
cw5 vmid           vss 100f
.ends mid_pump
