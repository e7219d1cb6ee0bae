clockdrv testbench
* ============================================================================
* clockdrv.sp  -  clock driver into its pump and phase-line loads
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/clock_driver.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* vdrive sits at vdd, where the plate edges are fastest and the gap smallest.
.param period  = 500n
.param t_on    = 3u
.param t_run_p = 5.45u
.param t_run_n = 5.7u
.param t_gap   = 7.05u
.param t_stop  = 9u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply  supply_in 0 {vdd}
rsupply  supply_in vdd 1
vbench   bench_in  0 {vdd}
rbench   bench_in  vbench 1
vdrive   drive_in  0 {vdd}
rdrive   drive_in  vdrive 1

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------
* run_p rises while phase b is high and run_n while phase a is high, and
* run_p falls again near the end.
vclk     clk_in    0 pulse(0 {vdd} 100n 1n 1n {period/2 - 1n} {period})
venable  enable_in 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vdd})
vrun_p   run_p_in  0 pwl(0 0 {t_run_p} 0 {t_run_p + 1n} {vdd} 8.3u {vdd} 8.301u 0)
vrun_n   run_n_in  0 pwl(0 0 {t_run_n} 0 {t_run_n + 1n} {vdd})
vstop    stop_in   0 pwl(0 0 7.8u 0 7.801u {vdd})
xclk_buf    clk_in    0 0 vbench vbench clk          sky130_fd_sc_hd__buf_4
xenable_buf enable_in 0 0 vbench vbench clock_enable sky130_fd_sc_hd__buf_1
xrun_p_buf  run_p_in  0 0 vbench vbench run_p        sky130_fd_sc_hd__buf_1
xrun_n_buf  run_n_in  0 0 vbench vbench run_n        sky130_fd_sc_hd__buf_1
xstop_buf   stop_in   0 0 vbench vbench vmid_high    sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Block under test and its loads
* ----------------------------------------------------------------------------
xdriver vdd 0 vdrive clk clock_enable vmid_high run_p run_n phi1 phi2
+ phase_a_p phase_b_p phase_a_n phase_b_n clock_driver

* mid-pump stages 1 and 3 on phi1, stage 2 on phi2, with their bottom plates
xstage1 0 phi1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
xstage3 0 phi1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
xstage2 0 phi2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* level-shifter input gates, about 50 fF each
xgate_ap 0 phase_a_p 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_bp 0 phase_b_p 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_an 0 phase_a_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_bn 0 phase_b_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(phi1) v(phi2) v(phase_a_p) v(phase_b_p) v(phase_a_n) v(phase_b_n) i(vsupply)
.tran 1n {t_stop}

* idle, gate closed and clk running
.meas tran idle_a avg i(vsupply) from=1u to={t_on}
.meas tran idle_na param='-idle_a * 1e9'
.meas tran idle_phi1 max v(phi1)      from=1u to={t_on}
.meas tran idle_phi2 max v(phi2)      from=1u to={t_on}
.meas tran idle_a_p  max v(phase_a_p) from=1u to={t_on}
.meas tran idle_b_p  max v(phase_b_p) from=1u to={t_on}
.meas tran idle_a_n  max v(phase_a_n) from=1u to={t_on}
.meas tran idle_b_n  max v(phase_b_n) from=1u to={t_on}
.meas tran idle_output_v param='max(max(max(idle_phi1, idle_phi2), max(idle_a_p, idle_b_p)), max(idle_a_n, idle_b_n))'

* first phase line after run
.meas tran rise_b_p when v(phase_b_p)={vdd/2} rise=1 td={t_run_p}
.meas tran rise_a_p when v(phase_a_p)={vdd/2} rise=1 td={t_run_p}
.meas tran rise_b_n when v(phase_b_n)={vdd/2} rise=1 td={t_run_n}
.meas tran rise_a_n when v(phase_a_n)={vdd/2} rise=1 td={t_run_n}
.meas tran first_phase_b param='(rise_b_p < rise_a_p) && (rise_b_n < rise_a_n) ? 1 : 0'

* non-overlap gaps at half swing, clk rising at t_gap + 50 ns and falling 250 ns later
.meas tran gap_21 trig v(phi2)      val={vdd/2} fall=1 td={t_gap}
+                 targ v(phi1)      val={vdd/2} rise=1 td={t_gap}
.meas tran gap_12 trig v(phi1)      val={vdd/2} fall=1 td={t_gap + period/2}
+                 targ v(phi2)      val={vdd/2} rise=1 td={t_gap + period/2}
.meas tran gap_ba_p trig v(phase_b_p) val={vdd/2} fall=1 td={t_gap}
+                   targ v(phase_a_p) val={vdd/2} rise=1 td={t_gap}
.meas tran gap_ab_p trig v(phase_a_p) val={vdd/2} fall=1 td={t_gap + period/2}
+                   targ v(phase_b_p) val={vdd/2} rise=1 td={t_gap + period/2}
.meas tran gap_ba_n trig v(phase_b_n) val={vdd/2} fall=1 td={t_gap}
+                   targ v(phase_a_n) val={vdd/2} rise=1 td={t_gap}
.meas tran gap_ab_n trig v(phase_a_n) val={vdd/2} fall=1 td={t_gap + period/2}
+                   targ v(phase_b_n) val={vdd/2} rise=1 td={t_gap + period/2}
.meas tran gap_ns param='1e9 * min(min(min(gap_21, gap_12), min(gap_ba_p, gap_ab_p)), min(gap_ba_n, gap_ab_n))'

* side p held low after run_p falls
.meas tran halt_a_p max v(phase_a_p) from=8.35u to={t_stop}
.meas tran halt_b_p max v(phase_b_p) from=8.35u to={t_stop}
.meas tran halted_v param='max(halt_a_p, halt_b_p)'

* plate clocks held low by vmid_high
.meas tran stop_phi1 max v(phi1) from=7.9u to={t_stop}
.meas tran stop_phi2 max v(phi2) from=7.9u to={t_stop}
.meas tran stopped_v param='max(stop_phi1, stop_phi2)'
.end
