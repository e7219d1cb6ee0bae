* ============================================================================
* clock_driver.spice  -  clock gate, non-overlap phases and plate drivers
* ============================================================================
.include flip_flop.spice

* ----------------------------------------------------------------------------
* Slow delay stage pair (non-inverting)
* ----------------------------------------------------------------------------
* Only the falling output edge sets the non-overlap gap. Both slow nodes rise
* on that edge through the long hvt PMOS, and the opposite edge stays short.
.subckt clock_driver_delay a y vdd vss
xn1   slow1  a      vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1   slow1  a      vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=12   ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2   sharp1 slow1  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2   sharp1 slow1  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3   slow2  sharp1 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3   slow2  sharp1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=12   ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4   y      slow2  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4   y      slow2  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
* 0.42/12 um pull-up into about 20 fF, 8 ns a stage at ff_cold; L = 0.5 limits crowbar on slow edges

* wire load
cw1   slow1  vss 2f
cw2   sharp1 vss 2f
cw3   slow2  vss 2f
.ends clock_driver_delay

* ----------------------------------------------------------------------------
* Plate driver on the gated rail, one per 100 pF stage capacitor
* ----------------------------------------------------------------------------
* Every node is held low while the rail is off, so no gate behind the header
* floats in power-down.
.subckt clock_driver_plate a y vdrive vss hold
xn1   s1 a  vss    vss    sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
xp1   s1 a  vdrive vdrive sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
xn2   s2 s1 vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=0.15        ad=1.16 as=1.16 pd=8.58  ps=8.58
xp2   s2 s1 vdrive vdrive sky130_fd_pr__pfet_01v8     w=5   l=0.15 m=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3   s3 s2 vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=0.15 m=4    ad=1.16 as=1.16 pd=8.58  ps=8.58
xp3   s3 s2 vdrive vdrive sky130_fd_pr__pfet_01v8     w=5   l=0.15 m=8    ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4   y  s3 vss    vss    sky130_fd_pr__nfet_01v8     w=6   l=0.15 m=10   ad=1.74 as=1.74 pd=12.58 ps=12.58
xp4   y  s3 vdrive vdrive sky130_fd_pr__pfet_01v8     w=8   l=0.15 m=18   ad=2.32 as=2.32 pd=16.58 ps=16.58
* 60/144 um last stage, under 15 ns edges into 100 pF; taper of 3 to 4

* hold-low
xh1   s1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2   s2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3   s3 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh4   y  hold vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cw1   s1 vss 20f
cw2   s2 vss 5f
cw3   s3 vss 20f
.ends clock_driver_plate


* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------
.subckt clock_driver vdd vss clk clock_enable skip skip_shifted run_p run_n
+ phi1 phi2 phi1_shifted phi2_shifted
+ phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n

* clock gate
xgate     clk clock_enable            vss vss vdd vdd clk_gated   sky130_fd_sc_hd__and2_1
xclk_inv  clk_gated                   vss vss vdd vdd clk_gated_b sky130_fd_sc_hd__inv_1
xen_inv   clock_enable                vss vss vdd vdd enable_b    sky130_fd_sc_hd__inv_1

* non-overlap loop
* The third input of the phase-2 gate holds it low while the gate is closed,
* so that both phases rest low in power-down.
xnor1     clk_gated_b delayed2        vss vss vdd vdd early1      sky130_fd_sc_hd__nor2_1
xnor2     clk_gated delayed1 enable_b vss vss vdd vdd early2      sky130_fd_sc_hd__nor3_1
xinv1     early1                      vss vss vdd vdd ck1_b       sky130_fd_sc_hd__inv_1
xinv2     early2                      vss vss vdd vdd ck2_b       sky130_fd_sc_hd__inv_1
xbuf1     ck1_b                       vss vss vdd vdd ck1         sky130_fd_sc_hd__inv_2
xbuf2     ck2_b                       vss vss vdd vdd ck2         sky130_fd_sc_hd__inv_2
xdelay1   ck1 delayed1 vdd vss clock_driver_delay
xdelay2   ck2 delayed2 vdd vss clock_driver_delay

* cycle skip
* skip is taken when phase 2 falls, inside the gap before the next phase 1,
* so a cycle is either run whole or dropped whole. The flip-flop is set in
* power-down, so the first cycle after wake-up waits for the regulator.
xskip     ck2_b skip clock_enable skipping vdd vss flip_flop_set
xstop1    ck1_b skipping              vss vss vdd vdd drive1      sky130_fd_sc_hd__nor2_1
xstop2    ck2_b skipping              vss vss vdd vdd drive2      sky130_fd_sc_hd__nor2_1

* shifted half
* Its cycle is phase 2 then phase 1, so skip_shifted is taken when phase 1
* falls and a cycle of this half is also run or dropped whole.
xskip_shifted ck1_b skip_shifted clock_enable skipping_shifted vdd vss flip_flop_set
xstop1_shifted ck2_b skipping_shifted vss vss vdd vdd drive1_shifted sky130_fd_sc_hd__nor2_1
xstop2_shifted ck1_b skipping_shifted vss vss vdd vdd drive2_shifted sky130_fd_sc_hd__nor2_1

* gated rail
* 200 um hvt header: the rail droops by at most 0.2 V at a plate edge, and
* the header leaks about 1 nA at ff_hot
xheader   vdrive enable_b vdd vdd     sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap    vss vdrive vss vss          sky130_fd_pr__nfet_01v8     w=10 l=10   m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdrain    vdrive enable_b vss vss     sky130_fd_pr__nfet_01v8     w=1  l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate drivers
* Each odd plate line carries stages 1 and 3 of its half, 102 pF, and each
* even line one 51 pF stage. The even lines keep the full driver, whose extra
* gate charge is under 0.1 uA at the skipping duty.
xplate1          drive1         phi1         vdrive vss enable_b clock_driver_plate
xplate2          drive2         phi2         vdrive vss enable_b clock_driver_plate
xplate1_shifted  drive1_shifted phi1_shifted vdrive vss enable_b clock_driver_plate
xplate2_shifted  drive2_shifted phi2_shifted vdrive vss enable_b clock_driver_plate

* run capture
* Run is taken when phase 1 falls, so a restart raises the feed line first and
* then opens with a whole phase b. Run low clears a side at once.
xallow_p  run_p clock_enable          vss vss vdd vdd allow_p     sky130_fd_sc_hd__and2_1
xallow_n  run_n clock_enable          vss vss vdd vdd allow_n     sky130_fd_sc_hd__and2_1
xrun_p    ck1_b vdd allow_p running_p vdd vss flip_flop_reset
xrun_n    ck1_b vdd allow_n running_n vdd vss flip_flop_reset

* phase and feed lines
xphase_ap ck1 running_p               vss vss vdd vdd phase_a_p   sky130_fd_sc_hd__and2_1
xphase_bp ck2 running_p               vss vss vdd vdd phase_b_p   sky130_fd_sc_hd__and2_1
xphase_an ck1 running_n               vss vss vdd vdd phase_a_n   sky130_fd_sc_hd__and2_1
xphase_bn ck2 running_n               vss vss vdd vdd phase_b_n   sky130_fd_sc_hd__and2_1
xfeed_p   running_p                   vss vss vdd vdd feed_p      sky130_fd_sc_hd__buf_1
xfeed_n   running_n                   vss vss vdd vdd feed_n      sky130_fd_sc_hd__buf_1

* wire load
cw_clk    clk_gated vss 5f
cw_ck1    ck1       vss 20f
cw_ck2    ck2       vss 20f
cw_drive1 drive1    vss 5f
cw_drive2 drive2    vss 5f
cw_drive3 drive1_shifted vss 5f
cw_drive4 drive2_shifted vss 5f
cw_vdrive vdrive    vss 100f
cw_phi1   phi1      vss 50f
cw_phi2   phi2      vss 50f
cw_phi3   phi1_shifted vss 50f
cw_phi4   phi2_shifted vss 50f
.ends clock_driver
