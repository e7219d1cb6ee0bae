* ============================================================================
* hv_core.spice  -  level shifters, high pumps, reset switches, vcas
* ============================================================================

* ----------------------------------------------------------------------------
* Junction diode in its own deep n-well
* ----------------------------------------------------------------------------
* 3 x 3 um n-diffusion in a 6 x 6 um p-well, 9 x 9 um deep n-well tied to the
* cathode. The kit's series resistance (981e-12) makes ngspice's matrix
* singular, and its sidewall capacitance stalls the time step once the
* junction conducts, so rs_int is set to 0 as the kit does in its own models
* and the perimeter is folded into the area (about 1 fF). The deep n-well
* models (pw2dn, ps2dn) carry the same faults with no override, so each well
* junction is a pw2nd junction of the same zero-bias capacitance (about 19 fF
* p-well, 33 fF deep n-well).
.subckt hv_core_diode anode cathode vss
Xjunction anode cathode sky130_fd_pr__diode_pw2nd_11v0 area=10 perim=0 rs_int=0
Xwell     anode cathode sky130_fd_pr__diode_pw2nd_11v0 area=22 perim=0 rs_int=0
Xisolate  vss   cathode sky130_fd_pr__diode_pw2nd_11v0 area=39 perim=0 rs_int=0
.ends hv_core_diode

* ----------------------------------------------------------------------------
* Level shifter and plate buffer, one per phase line
* ----------------------------------------------------------------------------
.subckt hv_core_shifter vdd vss vmid in plate

* input inverter on vdd
Xinp   inb in vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinn   inb in vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cross-coupled stage on vmid
Xpull  set   in  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1.2  as=1.2  pd=5.2 ps=5.2
Xpullb level inb vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1.2  as=1.2  pd=5.2 ps=5.2
Xload  set   level vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1   ad=0.3  as=0.3  pd=2.2 ps=2.2
Xloadb level set   vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1   ad=0.3  as=0.3  pd=2.2 ps=2.2
* pull-downs at VDD of 1.62 V overcome loads at Vgs of Vmid by about 10 to 1

* plate buffer on vmid
Xbp1   drive level vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 ad=1.2  as=1.2  pd=5.2  ps=5.2
Xbn1   drive level vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.6  as=0.6  pd=3.2  ps=3.2
Xbp2   plate drive vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6  as=9.6  pd=33.2 ps=33.2
Xbn2   plate drive vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 ad=4.8  as=4.8  pd=17.2 ps=17.2
* about 1 mA into the 4 pF plate, edges near 15 ns

* wire load
Cwire_inb   inb   vss 2f
Cwire_set   set   vss 2f
Cwire_level level vss 2f
Cwire_drive drive vss 5f
.ends hv_core_shifter

* ----------------------------------------------------------------------------
* One side: two shifters, two-stage high pump, reset stack
* ----------------------------------------------------------------------------
.subckt hv_core_side vdd vss vmid phase_a phase_b reset vcas out

* plate drivers
Xshift_a vdd vss vmid phase_a plate_a hv_core_shifter
Xshift_b vdd vss vmid phase_b plate_b hv_core_shifter

* pump capacitors
Xcap1  node1  plate_a sky130_fd_pr__cap_mim_m3_1 w=45 l=45
Xcap2a node2  middle  sky130_fd_pr__cap_mim_m3_1 w=63 l=63
Xcap2b middle plate_b sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* 4 pF each stage, the top one as two 8 pF in series for its 8 V

* diode chain
Xdin   plate_b node1 vss hv_core_diode
Xd12   node1   node2 vss hv_core_diode
Xdout  node2   out   vss hv_core_diode

* vcas charge path from node 1
Xdc1   node1   charge1 vss hv_core_diode
Xdc2   charge1 charge2 vss hv_core_diode
Xdc3   charge2 vcas    vss hv_core_diode
* the chain stops near 2 Vmid less four drops, so node 1 is barely loaded

* reset stack
Xcascode out  vcas  lower vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
Xswitch  lower reset vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* 0.27 us fall of about 15 pF at ss_cold with the 1.62 V gate drive unshifted

* wire load
Cwire_plate_a plate_a vss 20f
Cwire_plate_b plate_b vss 20f
Cwire_node1   node1   vss 10f
Cwire_node2   node2   vss 10f
Cwire_middle  middle  vss 2f
Cwire_charge1 charge1 vss 2f
Cwire_charge2 charge2 vss 2f
Cwire_lower   lower   vss 2f
Cwire_out     out     vss 50f
.ends hv_core_side

* ============================================================================
* hv_core
* ============================================================================
.subckt hv_core vdd vss vmid phase_a_p phase_b_p phase_a_n phase_b_n reset_p reset_n outp outn

* sides
Xside_p vdd vss vmid phase_a_p phase_b_p reset_p vcas outp hv_core_side
Xside_n vdd vss vmid phase_a_n phase_b_n reset_n vcas outn hv_core_side

* vcas hold
Xhold   vcas vss  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Xfloor  vdd  vcas vss hv_core_diode
Xclamp  vmid vmid vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* 2 pF keeps the cascode gate-drain coupling of an output edge below 20 mV
* clamp at Vmid plus one PMOS threshold, 4.3 to 4.5 V over the corners

* wire load
Cwire_vcas vcas vss 50f
.ends hv_core
