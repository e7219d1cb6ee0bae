* ============================================================================
* hv_core.spice  -  level shifters, high pumps, reset switches, vcas
* ============================================================================

* ----------------------------------------------------------------------------
* Junction diode in its own deep n-well
* ----------------------------------------------------------------------------
* 3.16 x 3.16 um n-diffusion in its own p-well, in a 9 x 9 um deep n-well
* tied to the anode. The kit's series resistance (981e-12) makes ngspice's
* matrix singular, and its sidewall term stalls the time step once the
* junction conducts, so rs_int is set to 0 as the kit does in its own models
* and perim to 0 (1.1 fF and 16 % of the saturation current left out). The
* well junctions are not devices here and LVS does not compare them. The
* simulated extraction puts 35.8 fF of deep n-well on the anode to ground.
.subckt hv_core_diode anode cathode
Xjunction anode cathode sky130_fd_pr__diode_pw2nd_11v0 area=10 perim=0 rs_int=0
.ends hv_core_diode

* ----------------------------------------------------------------------------
* Level shifter and Vmid buffer, one per phase or feed line
* ----------------------------------------------------------------------------
* The output follows the input, so a line held low by the clock driver holds
* its plate or feed line at 0 V.
.subckt hv_core_shifter vdd vss vmid in out

* input inverter on vdd
Xinp   inb in vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinn   inb in vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cross-coupled stage on vmid
Xpull  set   in    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
Xpullb level inb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
Xload  set   level vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1   ad=0.3 as=0.3 pd=2.2 ps=2.2
Xloadb level set   vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1   ad=0.3 as=0.3 pd=2.2 ps=2.2
* Pull-down to load is about 6 to 1 at ss and -40 C with VDD at 1.62 V and
* Vmid at 3.3 V (0.22 mA against 37 uA, both at 1.65 V drain-source, from a
* DC operating point). The ratio was about 3 to 1 with W = 2 um.

* buffer on vmid
Xbp1   drive level vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.6 as=0.6 pd=3.2  ps=3.2
Xbn1   drive level vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2  ps=2.2
Xbp2   out   drive vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
Xbn2   out   drive vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=2.4 as=2.4 pd=9.2  ps=9.2
* 10 to 12 ns edges into a grounded 4 pF, and about 0.5 uA from Vmid at
* 2 MHz beyond the plate charge, against 0.75 uA with a W = 16 um stage

.ends hv_core_shifter

* ----------------------------------------------------------------------------
* One side: three shifters, two-stage high pump, reset stacks
* ----------------------------------------------------------------------------
.subckt hv_core_side vdd vss vmid phase_a phase_b feed reset vcas vdd_lost out

* plate and feed drivers
Xshift_a    vdd vss vmid phase_a plate_a hv_core_shifter
Xshift_b    vdd vss vmid phase_b plate_b hv_core_shifter
Xshift_feed vdd vss vmid feed    feed_line hv_core_shifter

* pump capacitors
Xcap1  node1  plate_a sky130_fd_pr__cap_mim_m3_1 w=45 l=45
Xcap2a node2  middle  sky130_fd_pr__cap_mim_m3_1 w=63 l=63
Xcap2b middle plate_b sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* 4 pF each stage, the top one as two 8 pF in series for its 8 V

* diode chain
Xdin   feed_line node1 hv_core_diode
Xd12   node1     node2 hv_core_diode
Xdout  node2     out   hv_core_diode
* The input diode hangs on the feed line, which stays at Vmid for the whole
* run, so node 1 is clamped at Vmid less one drop even on the first cycles
* after a restart, when node 1 empties itself into node 2 and the output.

* vcas charge path from node 1
Xdc1   node1   charge1 hv_core_diode
Xdc2   charge1 charge2 hv_core_diode
Xdc3   charge2 vcas    hv_core_diode
* node 1 peaks near Vmid (1 + alpha) less one drop, three more drops put
* vcas at the clamp or just below it, so node 1 is barely loaded

* output reset stack
Xcascode out   vcas  lower vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
Xswitch  lower reset vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
* 0.2 us fall of about 15 pF at ss_cold with the 1.62 V gate drive unshifted

* series pair reset stacks
Xtop_cascode node2      vcas  node2_low  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
Xtop_switch  node2_low  reset vss        vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
Xmid_cascode middle     vcas  middle_low vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
Xmid_switch  middle_low reset vss        vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   ad=0.25 as=0.25 pd=2.04 ps=2.04
* The 8 um middle switch passes 1.3 to 4.4 uA over the corners, so node 2
* falls first and the upper capacitor never carries node 2 alone. A middle
* node 1 V off its split settles in an estimated 12 us at ss_cold.
* The node 2 switch holds node 2 at ground meanwhile. Without it, a middle
* node left above its split drags node 2 and node 1 below ground through the
* upper capacitor, by about 0.7 V for each volt of offset.

* supply-loss discharge beside the lower switch
Xdischarge lower vdd_lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
* Gated from vcas through vdd_lost once VDD is gone, so the output empties
* through the cascode. The 2 um length keeps its leakage off the output
* while VDD is up and its gate is held at ground.

.ends hv_core_side

* ============================================================================
* hv_core
* ============================================================================
.subckt hv_core vdd vss vmid phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n
+ reset_p reset_n outp outn

* sides
Xside_p vdd vss vmid phase_a_p phase_b_p feed_p reset_p vcas vdd_lost outp hv_core_side
Xside_n vdd vss vmid phase_a_n phase_b_n feed_n reset_n vcas vdd_lost outn hv_core_side

* vcas hold
Xhold   vcas vss  sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Xfloor  vdd  vcas hv_core_diode
Xclamp  vdd_lost vmid vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
* 2 pF keeps the cascode gate-drain coupling of an output edge below 20 mV
* clamp at Vmid plus one PMOS threshold

* supply-loss detector
Xpresent vdd_lost vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
* Holds vdd_lost at ground and takes the clamp's current while VDD is up.
* Once VDD is below its threshold, vdd_lost floats up to vcas through the
* clamp, which then no longer drains vcas into a falling Vmid.

.ends hv_core
