* ============================================================================
* reference.spice  -  bandgap reference with start-up and enable
* ============================================================================

.subckt reference vdd vss enable vref bias
xcore    vdd vss bias bias vref reference_core
xcontrol vdd vss enable vref bias reference_control
.ends reference

* ============================================================================
* Core and amplifier
* ============================================================================
* The amplifier output and the mirror gate are separate ports only so that a
* testbench can break the loop there. The reference ties them together as bias.
.subckt reference_core vdd vss output gate vref

* ----------------------------------------------------------------------------
* PTAT mirror
* ----------------------------------------------------------------------------
* A pfet_01v8 of W/L 1/4 on the mirror gate sources about 0.2 uA at tt.
xpa node_a gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb node_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo vref   gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.4 uA a branch near weak inversion, long L for matching at 0.42 V headroom

* ----------------------------------------------------------------------------
* Bipolar core
* ----------------------------------------------------------------------------
xq1 vss vss node_a sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2 vss vss node_e sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8
xq3 vss vss node_o sky130_fd_pr__pnp_05v5_W0p68L0p68
* 1:8 emitter ratio, delta Vbe 54 mV at 27 C

xr1a node_b   node_r1  vss sky130_fd_pr__res_high_po_0p35 l=70
xr1b node_r1  node_e   vss sky130_fd_pr__res_high_po_0p35 l=70
* 140 kOhm sets 0.4 uA

xr2a vref     node_s1  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2b node_s1  node_s2  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2c node_s2  node_s3  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2d node_s3  node_s4  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2e node_s4  node_s5  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2f node_s5  node_s6  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2g node_s6  node_s7  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2h node_s7  node_s8  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2i node_s8  node_s9  vss sky130_fd_pr__res_high_po_0p35 l=70
xr2j node_s9  node_s10 vss sky130_fd_pr__res_high_po_0p35 l=70
xr2k node_s10 node_s11 vss sky130_fd_pr__res_high_po_0p35 l=70
xr2l node_s11 node_s12 vss sky130_fd_pr__res_high_po_0p35 l=70
xr2m node_s12 node_s13 vss sky130_fd_pr__res_high_po_0p35 l=70
xr2n node_s13 node_s14 vss sky130_fd_pr__res_high_po_0p35 l=70
xr2o node_s14 node_s15 vss sky130_fd_pr__res_high_po_0p35 l=70
xr2p node_s15 node_s16 vss sky130_fd_pr__res_high_po_0p35 l=70
xr2q node_s16 node_o   vss sky130_fd_pr__res_high_po_0p35 l=70
* 17 units of the R1 segment, ratio set for the flattest vref over temperature

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* node_b drives the diode side and node_a the output side, so the loop through
* the larger impedance of node_b is the negative one.
xmb amp_d  node_b tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma output node_a tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair keeps the tail in saturation with a 0.55 V input at ff_hot
xld amp_d  amp_d  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo output amp_d  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpt tail_g gate   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd tail_g tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt tail   tail_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 uA tail from the PTAT mirror

xcc output vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF dominant pole on the amplifier output

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1 output vss 10f
cw2 gate   vss 10f
cw3 vref   vss 10f
cw4 node_a vss 2f
cw5 node_b vss 2f
cw6 amp_d  vss 2f
cw7 tail   vss 2f

.ends reference_core

* ============================================================================
* Start-up and power-down
* ============================================================================
.subckt reference_control vdd vss enable vref bias

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
xinvp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, drives two gates

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The core is judged by its current, mirrored from bias onto sense. While that
* current is below a quarter of the weak pull-up's, kick stays high and pulls
* bias down. vref plays no part, so a charge left on it cannot pass for a
* started core.
xsense  sense  bias     vdd    vdd sky130_fd_pr__pfet_01v8     w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdiode sense  sense    vss    vss sky130_fd_pr__nfet_01v8     w=1 l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xss     kick   sense    vss    vss sky130_fd_pr__nfet_01v8     w=4 l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.2 uA sensed, up to 0.8 uA on kick

xsp1    kick   enable_b pull_1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2    pull_1 enable_b pull_2 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3    pull_2 enable_b pull_3 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4    pull_3 enable_b vdd    vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four in series, about 0.1 uA at ss_cold and 0.35 uA at ff_hot

xsk     bias   kick     vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a few uA of kick, small enough not to overdrive the core

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xoffp bias  enable   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffk kick  enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffs sense enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vref is held at 0 V in power-down, which the regulator reads as a reference
* that is down.
xoffv vref  enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1 enable_b vss 2f
cw2 kick     vss 2f
cw3 sense    vss 2f

.ends reference_control
