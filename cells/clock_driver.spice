* ============================================================================
* clock_driver.spice  -  clock gate, non-overlap phases and plate drivers
* ============================================================================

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
* Plate driver on vdrive, one per 100 pF stage capacitor
* ----------------------------------------------------------------------------
* The input swings to vdd while the rail may sit anywhere from 0 to vdd. A high
* input only turns the first PMOS harder off, so no static current flows.
.subckt clock_driver_plate a y vdrive vss
xn1   s1 a  vss    vss    sky130_fd_pr__nfet_01v8     w=1   l=0.15        ad=0.29 as=0.29 pd=2.58  ps=2.58
xp1   s1 a  vdrive vdrive sky130_fd_pr__pfet_01v8     w=2   l=0.15        ad=0.58 as=0.58 pd=4.58  ps=4.58
xn2   s2 s1 vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=0.15        ad=1.16 as=1.16 pd=8.58  ps=8.58
xp2   s2 s1 vdrive vdrive sky130_fd_pr__pfet_01v8     w=5   l=0.15 m=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3   s3 s2 vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=0.15 m=4    ad=1.16 as=1.16 pd=8.58  ps=8.58
xp3   s3 s2 vdrive vdrive sky130_fd_pr__pfet_01v8     w=5   l=0.15 m=8    ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4   y  s3 vss    vss    sky130_fd_pr__nfet_01v8     w=6   l=0.15 m=10   ad=1.74 as=1.74 pd=12.58 ps=12.58
xp4   y  s3 vdrive vdrive sky130_fd_pr__pfet_01v8     w=8   l=0.15 m=18   ad=2.32 as=2.32 pd=16.58 ps=16.58
* 60/144 um last stage gives 14 ns rise and 8 ns fall into 100 pF at 1.3 V,
* under 1 ns on the pump itself; taper of 3 to 4, crowbar below 0.1 % of charge

* wire load
cw1   s1 vss 2f
cw2   s2 vss 5f
cw3   s3 vss 20f
.ends clock_driver_plate

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------
.subckt clock_driver vdd vss vdrive clk clock_enable vmid_high run_p run_n
+ phi1 phi2 phase_a_p phase_b_p phase_a_n phase_b_n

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
* 18 ns gap at ff_cold, 62 ns at ss_cold

* mid-pump stop
xstop1    ck1_b vmid_high             vss vss vdd vdd drive1      sky130_fd_sc_hd__nor2_1
xstop2    ck2_b vmid_high             vss vss vdd vdd drive2      sky130_fd_sc_hd__nor2_1

* plate drivers, phi1 carries stages 1 and 3
xplate1a  drive1 phi1 vdrive vss clock_driver_plate
xplate1b  drive1 phi1 vdrive vss clock_driver_plate
xplate2   drive2 phi2 vdrive vss clock_driver_plate

* run capture on phase b
* Run is taken at the rising edge of the ungated phase b, so a restart always
* opens with a whole phase b pulse. The reset clears a side at once.
xrun_p    ck2 vdd run_p               vss vss vdd vdd running_p   sky130_fd_sc_hd__dfrtp_1
xrun_n    ck2 vdd run_n               vss vss vdd vdd running_n   sky130_fd_sc_hd__dfrtp_1

* phase lines
xphase_ap ck1 running_p               vss vss vdd vdd phase_a_p   sky130_fd_sc_hd__and2_1
xphase_bp ck2 running_p               vss vss vdd vdd phase_b_p   sky130_fd_sc_hd__and2_1
xphase_an ck1 running_n               vss vss vdd vdd phase_a_n   sky130_fd_sc_hd__and2_1
xphase_bn ck2 running_n               vss vss vdd vdd phase_b_n   sky130_fd_sc_hd__and2_1

* wire load
cw_clk    clk_gated vss 5f
cw_ck1    ck1       vss 20f
cw_ck2    ck2       vss 20f
cw_drive1 drive1    vss 10f
cw_drive2 drive2    vss 5f
cw_phi1   phi1      vss 50f
cw_phi2   phi2      vss 50f
.ends clock_driver
