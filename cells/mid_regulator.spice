* ============================================================================
* mid_regulator.spice  -  Vmid divider, clocked comparator and skip latch
* ============================================================================
.include flip_flop.spice

* ----------------------------------------------------------------------------
* Regulator
* ----------------------------------------------------------------------------
.subckt mid_regulator vdd vss clk enable level_1 level_0 vref bias vmid skip skip_shifted

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
xinvp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* The 5 V switch opens the divider in power-down. Its gate only reaches VDD,
* which is enough because vmid is then held at VDD. The capacitors sit below
* the switch, so both halves start discharged and each tap takes its share of
* vmid at once when the switch closes.
xswitch div_top enable_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* 40 units of 223 kOhm, 0.34 uA at 3.0 V. Each tap sits at vref/0.987 of its
* set point, counted from ground: tap_10 at 16 units puts the sampled
* threshold near 2.96 V and the mean of the skipping sawtooth near 3.0 V, and
* tap_00 (20 units), tap_01 (17.75) and tap_11 (15) follow the same ratio.
* Unit 23 is split at a quarter for tap_01, whose extra contact adds 0.3 %
* of one unit.
xr1   div_top  div_1    vss sky130_fd_pr__res_high_po_0p35 l=200
xr2   div_1    div_2    vss sky130_fd_pr__res_high_po_0p35 l=200
xr3   div_2    div_3    vss sky130_fd_pr__res_high_po_0p35 l=200
xr4   div_3    div_4    vss sky130_fd_pr__res_high_po_0p35 l=200
xr5   div_4    div_5    vss sky130_fd_pr__res_high_po_0p35 l=200
xr6   div_5    div_6    vss sky130_fd_pr__res_high_po_0p35 l=200
xr7   div_6    div_7    vss sky130_fd_pr__res_high_po_0p35 l=200
xr8   div_7    div_8    vss sky130_fd_pr__res_high_po_0p35 l=200
xr9   div_8    div_9    vss sky130_fd_pr__res_high_po_0p35 l=200
xr10  div_9    div_10   vss sky130_fd_pr__res_high_po_0p35 l=200
xr11  div_10   div_11   vss sky130_fd_pr__res_high_po_0p35 l=200
xr12  div_11   div_12   vss sky130_fd_pr__res_high_po_0p35 l=200
xr13  div_12   div_13   vss sky130_fd_pr__res_high_po_0p35 l=200
xr14  div_13   div_14   vss sky130_fd_pr__res_high_po_0p35 l=200
xr15  div_14   div_15   vss sky130_fd_pr__res_high_po_0p35 l=200
xr16  div_15   div_16   vss sky130_fd_pr__res_high_po_0p35 l=200
xr17  div_16   div_17   vss sky130_fd_pr__res_high_po_0p35 l=200
xr18  div_17   div_18   vss sky130_fd_pr__res_high_po_0p35 l=200
xr19  div_18   div_19   vss sky130_fd_pr__res_high_po_0p35 l=200
xr20  div_19   tap_00   vss sky130_fd_pr__res_high_po_0p35 l=200
xr21  tap_00   div_21   vss sky130_fd_pr__res_high_po_0p35 l=200
xr22  div_21   div_22   vss sky130_fd_pr__res_high_po_0p35 l=200
xr23a div_22   tap_01   vss sky130_fd_pr__res_high_po_0p35 l=50
xr23b tap_01   div_23   vss sky130_fd_pr__res_high_po_0p35 l=150
xr24  div_23   tap_10   vss sky130_fd_pr__res_high_po_0p35 l=200
xr25  tap_10   tap_11   vss sky130_fd_pr__res_high_po_0p35 l=200
xr26  tap_11   div_26   vss sky130_fd_pr__res_high_po_0p35 l=200
xr27  div_26   div_27   vss sky130_fd_pr__res_high_po_0p35 l=200
xr28  div_27   div_28   vss sky130_fd_pr__res_high_po_0p35 l=200
xr29  div_28   div_29   vss sky130_fd_pr__res_high_po_0p35 l=200
xr30  div_29   div_30   vss sky130_fd_pr__res_high_po_0p35 l=200
xr31  div_30   div_31   vss sky130_fd_pr__res_high_po_0p35 l=200
xr32  div_31   div_32   vss sky130_fd_pr__res_high_po_0p35 l=200
xr33  div_32   div_33   vss sky130_fd_pr__res_high_po_0p35 l=200
xr34  div_33   div_34   vss sky130_fd_pr__res_high_po_0p35 l=200
xr35  div_34   div_35   vss sky130_fd_pr__res_high_po_0p35 l=200
xr36  div_35   div_36   vss sky130_fd_pr__res_high_po_0p35 l=200
xr37  div_36   div_37   vss sky130_fd_pr__res_high_po_0p35 l=200
xr38  div_37   div_38   vss sky130_fd_pr__res_high_po_0p35 l=200
xr39  div_38   div_39   vss sky130_fd_pr__res_high_po_0p35 l=200
xr40  div_39   vss      vss sky130_fd_pr__res_high_po_0p35 l=200

* Compensation, one pair a tap in its own ratio, 8.4 pF in 40 units of about
* 0.21 pF against the string's own 0.9 pF, so the tap follows a full-strength
* cycle within a few ns. A pair draws no net current from the string while
* its profile is linear, so the four pairs do not load each other's taps.
* Bottom plates are on the divider top and on ground.
xc00_top    tap_00 div_top sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
xc00_bottom tap_00 vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
xc01_top    tap_01 div_top sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=17
xc01_topq   tap_01 div_top sky130_fd_pr__cap_mim_m3_1 w=10 l=7.5
xc01_bottom tap_01 vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=22
xc01_botq   tap_01 vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=2.5
xc10_top    tap_10 div_top sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=16
xc10_bottom tap_10 vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24
xc11_top    tap_11 div_top sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=15
xc11_bottom tap_11 vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=25

* ----------------------------------------------------------------------------
* Level decoder
* ----------------------------------------------------------------------------
xlevel_1_b   level_1             vss vss vdd vdd level_1_b   sky130_fd_sc_hd__inv_1
xlevel_0_b   level_0             vss vss vdd vdd level_0_b   sky130_fd_sc_hd__inv_1
xselect_00   level_1   level_0   vss vss vdd vdd select_00   sky130_fd_sc_hd__nor2_1
xselect_01   level_1   level_0_b vss vss vdd vdd select_01   sky130_fd_sc_hd__nor2_1
xselect_10   level_1_b level_0   vss vss vdd vdd select_10   sky130_fd_sc_hd__nor2_1
xselect_11   level_1_b level_0_b vss vss vdd vdd select_11   sky130_fd_sc_hd__nor2_1
xselect_00_b select_00           vss vss vdd vdd select_00_b sky130_fd_sc_hd__inv_1
xselect_01_b select_01           vss vss vdd vdd select_01_b sky130_fd_sc_hd__inv_1
xselect_10_b select_10           vss vss vdd vdd select_10_b sky130_fd_sc_hd__inv_1
xselect_11_b select_11           vss vss vdd vdd select_11_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Tap switches
* ----------------------------------------------------------------------------
* The selected tap sits near vref, where an NMOS gated from a 1.62 V supply
* is barely on, so the lvt PMOS carries it with its whole 1.18 V of gate
* drive. The NMOS carries the low taps while vmid is still near VDD after
* wake-up. The gate only charges the preamplifier's input, so 1 um will do.
xs00_n sense select_00   tap_00 vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs01_n sense select_01   tap_01 vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10_n sense select_10   tap_10 vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11_n sense select_11   tap_11 vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tap_00 is the highest tap and reaches 1.75 V with vmid at 3.5 V, above a
* 1.62 V well, so its PMOS sits in its own n-well tied to tap_00. Every other
* tap, and so the sense node, is always below tap_00.
xs00_p sense select_00_b tap_00 tap_00 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs01_p sense select_01_b tap_01 vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10_p sense select_10_b tap_10 vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11_p sense select_11_b tap_11 vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Bias branch
* ----------------------------------------------------------------------------
* Own mirror from the reference's bias, 0.2 uA at tt. It adds one gate to the
* bias line and nothing to the core.
xben     bias_s   enable_b vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbin     sink_g   bias     bias_s vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdiode  sink_g   sink_g   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* sense on the output side, so comp_out falls when vmid is above its level
xpa      comp_out sense    tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb      amp_d    vref     tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The loads are lvt because a regular 1/2 um PMOS needs 1.14 V of Vsg at
* ss_cold, which left the input pair 17 mV of drain headroom and the
* comparator about 1.8 us late. The lvt loads need 0.72 V there.
xload_d  amp_d    amp_d    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_o  comp_out amp_d    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail    tail     sink_g   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.4 uA tail

* second stage, lvt like the loads so it stays balanced against one branch
xgain    comp_high comp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink    comp_high sink_g  vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Reference check
* ----------------------------------------------------------------------------
* vref_low is high while vref is below about 0.6 V. The long hvt pull-up shares
* the gate, so it is nearly off once vref is up and draws no static current.
xlow_n   vref_low vref     vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p   vref_low vref     vdd  vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=20 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Skip latches
* ----------------------------------------------------------------------------
* Each half's decision follows the comparator while the other half's odd
* plate is high and is held from the clk edge that ends that phase, so it
* sees the other half's last packet. skip is held from the rising clk edge
* and taken by the clock driver when phase 2 falls, a few gate delays later;
* skip_shifted likewise from the falling edge. Both latches are set in
* power-down, and both outputs are forced while vref is low, so a reference
* that has not started stops the pump.
* The second stage sinks 0.4 uA, so it cannot take the charge of a latch's
* 20 fF input node as the latch opens. Its output is buffered before the
* latches; unbuffered, the opening latch pulled it down by 0.8 V while the
* other was still closing, and that latch took the wrong decision. The first
* inverter is long to limit its crowbar current on the slow edges.
xdata_n1 high_b   comp_high vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdata_p1 high_b   comp_high vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xdata_n2 high_d   high_b    vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdata_p2 high_d   high_b    vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xclock         clk enable vss vss vdd vdd clock_n sky130_fd_sc_hd__nand2_1
xclock_shifted clk enable vss vss vdd vdd clock_p sky130_fd_sc_hd__and2_1
xlatch         clock_p high_d enable decision         vdd vss latch_set
xlatch_shifted clock_n high_d enable decision_shifted vdd vss latch_set
xskip          decision         vref_low vss vss vdd vdd skip         sky130_fd_sc_hd__or2_1
xskip_shifted  decision_shifted vref_low vss vss vdd vdd skip_shifted sky130_fd_sc_hd__or2_1

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xoff1    comp_out enable   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2    comp_high enable  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3    sink_g   enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1  sense    vss 10f
cw10 tap_00   vss 5f
cw11 tap_01   vss 5f
cw12 tap_10   vss 5f
cw13 tap_11   vss 5f
cw2  div_top  vss 10f
cw3  sink_g   vss 10f
cw4  enable_b vss 5f
cw5  comp_out vss 2f
cw6  comp_high vss 2f
cw14 high_b   vss 2f
cw15 high_d   vss 5f
cw7  amp_d    vss 2f
cw8  tail     vss 2f
cw9  vref_low vss 2f

.ends mid_regulator
