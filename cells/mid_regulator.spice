* ============================================================================
* mid_regulator.spice  -  Vmid error amplifier, pass device and limit
* ============================================================================

.subckt mid_regulator vdd vss clk enable vref bias vmid vdrive vmid_high

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
xinvp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
xpbias sink_g bias   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias sink_g sink_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 uA reference for every tail below

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* The 5 V switch opens the divider in power-down. Its gate only reaches VDD,
* which turns it off because Vmid is then held at VDD.
xdsw div_top enable_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xr1  div_top  div_1    vss sky130_fd_pr__res_high_po_0p35 l=100
xr2  div_1    div_2    vss sky130_fd_pr__res_high_po_0p35 l=100
xr3  div_2    div_3    vss sky130_fd_pr__res_high_po_0p35 l=100
xr4  div_3    div_4    vss sky130_fd_pr__res_high_po_0p35 l=100
xr5  div_4    div_5    vss sky130_fd_pr__res_high_po_0p35 l=100
xr6  div_5    div_6    vss sky130_fd_pr__res_high_po_0p35 l=100
xr7  div_6    div_7    vss sky130_fd_pr__res_high_po_0p35 l=100
xr8  div_7    div_8    vss sky130_fd_pr__res_high_po_0p35 l=100
xr9  div_8    div_9    vss sky130_fd_pr__res_high_po_0p35 l=100
xr10 div_9    div_10   vss sky130_fd_pr__res_high_po_0p35 l=100
xr11 div_10   div_11   vss sky130_fd_pr__res_high_po_0p35 l=100
xr12 div_11   div_12   vss sky130_fd_pr__res_high_po_0p35 l=100
xr13 div_12   div_13   vss sky130_fd_pr__res_high_po_0p35 l=100
xr14 div_13   div_14   vss sky130_fd_pr__res_high_po_0p35 l=100
xr15 div_14   div_15   vss sky130_fd_pr__res_high_po_0p35 l=100
xr16 div_15   div_16   vss sky130_fd_pr__res_high_po_0p35 l=100
xr17 div_16   div_17   vss sky130_fd_pr__res_high_po_0p35 l=100
xr18 div_17   div_18   vss sky130_fd_pr__res_high_po_0p35 l=100
xr19 div_18   div_19   vss sky130_fd_pr__res_high_po_0p35 l=100
xr20 div_19   div_20   vss sky130_fd_pr__res_high_po_0p35 l=100
xr21 div_20   div_21   vss sky130_fd_pr__res_high_po_0p35 l=100
xr22 div_21   div_22   vss sky130_fd_pr__res_high_po_0p35 l=100
xr23 div_22   div_23   vss sky130_fd_pr__res_high_po_0p35 l=100
xr24 div_23   div_24   vss sky130_fd_pr__res_high_po_0p35 l=100
xr25 div_24   div_25   vss sky130_fd_pr__res_high_po_0p35 l=100
xr26 div_25   div_26   vss sky130_fd_pr__res_high_po_0p35 l=100
xr27 div_26   div_27   vss sky130_fd_pr__res_high_po_0p35 l=100
xr28 div_27   div_28   vss sky130_fd_pr__res_high_po_0p35 l=100
xr29 div_28   div_29   vss sky130_fd_pr__res_high_po_0p35 l=100
xr30 div_29   div_30   vss sky130_fd_pr__res_high_po_0p35 l=100
xr31 div_30   div_31   vss sky130_fd_pr__res_high_po_0p35 l=100
xr32 div_31   div_32   vss sky130_fd_pr__res_high_po_0p35 l=100
xr33 div_32   div_33   vss sky130_fd_pr__res_high_po_0p35 l=100
xr34 div_33   div_34   vss sky130_fd_pr__res_high_po_0p35 l=100
xr35 div_34   div_35   vss sky130_fd_pr__res_high_po_0p35 l=100
xr36 div_35   div_36   vss sky130_fd_pr__res_high_po_0p35 l=100
xr37 div_36   div_37   vss sky130_fd_pr__res_high_po_0p35 l=100
xr38 div_37   div_38   vss sky130_fd_pr__res_high_po_0p35 l=100
xr39 div_38   div_39   vss sky130_fd_pr__res_high_po_0p35 l=100
xr40 div_39   div_40   vss sky130_fd_pr__res_high_po_0p35 l=100
xr41 div_40   fb       vss sky130_fd_pr__res_high_po_0p35 l=100
xr42 fb       tap_high vss sky130_fd_pr__res_high_po_0p35 l=100
xr43 tap_high div_43   vss sky130_fd_pr__res_high_po_0p35 l=100
xr44 div_43   div_44   vss sky130_fd_pr__res_high_po_0p35 l=100
xr45 div_44   div_45   vss sky130_fd_pr__res_high_po_0p35 l=100
xr46 div_45   div_46   vss sky130_fd_pr__res_high_po_0p35 l=100
xr47 div_46   div_47   vss sky130_fd_pr__res_high_po_0p35 l=100
xr48 div_47   div_48   vss sky130_fd_pr__res_high_po_0p35 l=100
xr49 div_48   div_49   vss sky130_fd_pr__res_high_po_0p35 l=100
xr50 div_49   div_50   vss sky130_fd_pr__res_high_po_0p35 l=100
xr51 div_50   div_51   vss sky130_fd_pr__res_high_po_0p35 l=100
xr52 div_51   div_52   vss sky130_fd_pr__res_high_po_0p35 l=100
xr53 div_52   div_53   vss sky130_fd_pr__res_high_po_0p35 l=100
xr54 div_53   div_54   vss sky130_fd_pr__res_high_po_0p35 l=100
xr55 div_54   div_55   vss sky130_fd_pr__res_high_po_0p35 l=100
xr56 div_55   div_56   vss sky130_fd_pr__res_high_po_0p35 l=100
xr57 div_56   div_57   vss sky130_fd_pr__res_high_po_0p35 l=100
xr58 div_57   div_58   vss sky130_fd_pr__res_high_po_0p35 l=100
xr59 div_58   div_59   vss sky130_fd_pr__res_high_po_0p35 l=100
xr60 div_59   div_60   vss sky130_fd_pr__res_high_po_0p35 l=100
xr61 div_60   div_61   vss sky130_fd_pr__res_high_po_0p35 l=100
xr62 div_61   div_62   vss sky130_fd_pr__res_high_po_0p35 l=100
xr63 div_62   div_63   vss sky130_fd_pr__res_high_po_0p35 l=100
xr64 div_63   vss      vss sky130_fd_pr__res_high_po_0p35 l=100
* 64 units of 100 kOhm, 0.52 uA at 3.3 V; fb at 23/64 and tap_high at 22/64

* ----------------------------------------------------------------------------
* Soft-start target
* ----------------------------------------------------------------------------
* vref through 1 MOhm onto 1 pF, so the target settles within about 10 us.
* The follower from fb lifts the target to about fb - 0.4 V at once, so little
* of the ramp is spent below VDD.
xss1  vref     soft_1   vss sky130_fd_pr__res_high_po_0p35 l=200
xss2  soft_1   soft_2   vss sky130_fd_pr__res_high_po_0p35 l=200
xss3  soft_2   soft_3   vss sky130_fd_pr__res_high_po_0p35 l=200
xss4  soft_3   soft_4   vss sky130_fd_pr__res_high_po_0p35 l=200
xss5  soft_4   target   vss sky130_fd_pr__res_high_po_0p35 l=200
* 1 MOhm
xct target vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF
xsf vdd    fb     target  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* fb on the diode side, so amp_out rises and the pass device closes when Vmid
* is high. A regular-threshold pair keeps its tail low enough that the loads,
* which need 0.9 V at ss_cold, leave it in saturation.
xea amp_d   fb     amp_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xeb amp_out target amp_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xel amp_d   amp_d  vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xem amp_out amp_d  vdd      vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xet amp_tail sink_g vss     vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 uA tail, gain near 60

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* The driver and pass device form the second stage, so the capacitor makes
* the amplifier an integrator onto vdrive and moves the vdrive pole far above
* the reservoir pole. The series resistor puts a zero near 16 kHz in the
* forward path, where it adds no slow pole to the wake-up. Both plates sit at
* 0 V in power-down, so the driver starts near its operating point.
xrz1  amp_out  zero_1   vss sky130_fd_pr__res_high_po_0p35 l=200
xrz2  zero_1   zero_2   vss sky130_fd_pr__res_high_po_0p35 l=200
xrz3  zero_2   miller   vss sky130_fd_pr__res_high_po_0p35 l=200
* 0.6 MOhm
xmiller miller vdrive sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* 16 pF, loop crossover near 35 kHz

* ----------------------------------------------------------------------------
* Driver and pass device
* ----------------------------------------------------------------------------
xden drive_s enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp drive_n amp_out drive_s vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide, so that 1 V of gate drives several uA at ss_cold
xdd drive_n drive_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm pass_g  drive_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd pass_g  pass_g  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xpass vdrive pass_g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=40 ad=6 as=6 pd=21.2 ps=21.2
* 1:400 mirror, so the driver can pull the gate near ground at ss_cold

xcdec vdrive vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58
* decoupling gate capacitor, 0.85 pF a finger

* ----------------------------------------------------------------------------
* Limit comparator
* ----------------------------------------------------------------------------
* tap_high on the output side, so comp_out falls when Vmid passes 3.45 V.
xca comp_d   vref     comp_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb comp_out tap_high comp_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl comp_d   comp_d   vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm comp_out comp_d   vdd       vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xct2 comp_tail sink_g vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.1 uA tail

xgp high_d comp_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn high_d sink_g   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* current-starved gain stage, no crowbar current at mid-level inputs

xclk clk enable vss vss vdd vdd clock_n sky130_fd_sc_hd__nand2_1
xlatch clock_n high_d enable vss vss vdd vdd vmid_high sky130_fd_sc_hd__dfrtp_1
* sampled on the falling clk edge, reset low in power-down

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xoff1 amp_out  enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 pass_g   enable   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 comp_out enable   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4 high_d   enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff5 target   enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff6 vdrive   enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* discharges the decoupling within a few us

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw1  fb       vss 20f
cw2  tap_high vss 20f
cw3  div_top  vss 10f
cw4  target   vss 5f
cw5  amp_out  vss 5f
cw6  pass_g   vss 20f
cw7  vdrive   vss 50f
cw8  sink_g   vss 20f
cw9  enable_b vss 10f
cw10 comp_out vss 2f
cw11 high_d   vss 2f
cw12 amp_d    vss 2f
cw13 amp_tail vss 2f
cw14 miller   vss 2f
cw15 drive_s  vss 2f
cw16 drive_n  vss 2f

.ends mid_regulator
