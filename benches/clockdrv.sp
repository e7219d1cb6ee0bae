clockdrv: clock driver into the mid pump and the phase-line loads
* ============================================================================
* clockdrv.sp  -  clock driver phases, run capture, skipping and idle current
* ============================================================================
.include ../cells/clock_driver.spice
.include ../cells/mid_pump.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* clk rises at 100 ns + k x 500 ns. Each side is started once during phase a
* and once during phase b, and skip rises during a phase 2 and falls during a
* phase 1, the two places where a late decision would cut a plate pulse.
.param period  = 500n
.param t_on    = 3u
.param t_stop  = 10.5u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply supply_in 0 {vdd}
rsupply supply_in vdd 1
vpump   pump_in   0 {vdd}
rpump   pump_in   vpump 1
vbench  bench_in  0 {vdd}
rbench  bench_in  vbench 1

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------
vclk       clk_in       0 pulse(0 {vdd} 100n 1n 1n {period/2 - 1n} {period})
venable    enable_in    0 pwl(0 0 {t_on} 0 {t_on + 1n} {vdd})
vprecharge precharge_in 0 pwl(0 {vdd} {t_on} {vdd} {t_on + 1n} 0)
vrun_p     run_p_in     0 pwl(0 0 5.2u 0 5.201u {vdd} 6.9u {vdd} 6.901u 0 7.45u 0 7.451u {vdd})
vrun_n     run_n_in     0 pwl(0 0 5.45u 0 5.451u {vdd} 7.2u {vdd} 7.201u 0 7.7u 0 7.701u {vdd})
vskip      skip_in      0 pwl(0 0 7.95u 0 7.951u {vdd} 9.2u {vdd} 9.201u 0)
xclk_buf       clk_in       0 0 vbench vbench clk          sky130_fd_sc_hd__buf_4
xenable_buf    enable_in    0 0 vbench vbench clock_enable sky130_fd_sc_hd__buf_1
xprecharge_buf precharge_in 0 0 vbench vbench precharge    sky130_fd_sc_hd__buf_1
xrun_p_buf     run_p_in     0 0 vbench vbench run_p        sky130_fd_sc_hd__buf_1
xrun_n_buf     run_n_in     0 0 vbench vbench run_n        sky130_fd_sc_hd__buf_1
xskip_buf      skip_in      0 0 vbench vbench skip         sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Block under test and its loads
* ----------------------------------------------------------------------------
xdriver vdd 0 clk clock_enable skip skip run_p run_n
+ phi1 phi2 phi1_shifted phi2_shifted phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n clock_driver
xpump   vpump 0 phi1 phi2 phi1_shifted phi2_shifted precharge vmid mid_pump
rload   vmid 0 25k

* level-shifter input gates, about 50 fF each
xgate_ap 0 phase_a_p 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_bp 0 phase_b_p 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_an 0 phase_a_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_bn 0 phase_b_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_fp 0 feed_p    0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xgate_fn 0 feed_n    0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(phi1) v(phi2) v(phi1_shifted) v(phi2_shifted) v(phase_a_p) v(phase_b_p) v(phase_a_n) v(phase_b_n)
+ v(feed_p) v(feed_n) v(run_p) v(run_n) v(skip) v(clock_enable) i(vsupply)
.tran 10n {t_stop}

* idle, gate closed and clk running
.meas tran idle_a    avg i(vsupply)  from=1.5u to={t_on}
.meas tran idle_na   param='-idle_a * 1e9'
.meas tran idle_phi1 max v(phi1)      from=1.5u to={t_on}
.meas tran idle_phi2 max v(phi2)      from=1.5u to={t_on}
.meas tran idle_phi3 max v(phi1_shifted) from=1.5u to={t_on}
.meas tran idle_phi4 max v(phi2_shifted) from=1.5u to={t_on}
.meas tran idle_a_p  max v(phase_a_p) from=1.5u to={t_on}
.meas tran idle_b_p  max v(phase_b_p) from=1.5u to={t_on}
.meas tran idle_a_n  max v(phase_a_n) from=1.5u to={t_on}
.meas tran idle_b_n  max v(phase_b_n) from=1.5u to={t_on}
.meas tran idle_f_p  max v(feed_p)    from=1.5u to={t_on}
.meas tran idle_f_n  max v(feed_n)    from=1.5u to={t_on}
.meas tran idle_output_v param='max(max(max(max(idle_phi1, idle_phi2), max(idle_phi3, idle_phi4)), max(idle_a_p, idle_b_p)), max(max(idle_a_n, idle_b_n), max(idle_f_p, idle_f_n)))'

* first phase line and feed line after each restart
.meas tran b_p1     when v(phase_b_p)={vdd/2} rise=1 td=5.2u
.meas tran a_p1     when v(phase_a_p)={vdd/2} rise=1 td=5.2u
.meas tran f_p1     when v(feed_p)={vdd/2}    rise=1 td=5.2u
.meas tran b_p2     when v(phase_b_p)={vdd/2} rise=1 td=7.45u
.meas tran a_p2     when v(phase_a_p)={vdd/2} rise=1 td=7.45u
.meas tran f_p2     when v(feed_p)={vdd/2}    rise=1 td=7.45u
.meas tran b_n1     when v(phase_b_n)={vdd/2} rise=1 td=5.45u
.meas tran a_n1     when v(phase_a_n)={vdd/2} rise=1 td=5.45u
.meas tran f_n1     when v(feed_n)={vdd/2}    rise=1 td=5.45u
.meas tran b_n2     when v(phase_b_n)={vdd/2} rise=1 td=7.7u
.meas tran a_n2     when v(phase_a_n)={vdd/2} rise=1 td=7.7u
.meas tran f_n2     when v(feed_n)={vdd/2}    rise=1 td=7.7u
.meas tran first_phase_b param='(b_p1 < a_p1) && (b_p2 < a_p2) && (b_n1 < a_n1) && (b_n2 < a_n2) ? 1 : 0'
.meas tran feed_lead_ns param='1e9 * min(min(b_p1 - f_p1, b_p2 - f_p2), min(b_n1 - f_n1, b_n2 - f_n2))'

* stop at once: run_n falls during its phase a
.meas tran stop_feed trig v(run_n)     val={vdd/2} fall=1 targ v(feed_n)    val={vdd/2} fall=1
.meas tran stop_a    trig v(run_n)     val={vdd/2} fall=1 targ v(phase_a_n) val={vdd/2} fall=1 td=7.1u
.meas tran stop_ns   param='1e9 * max(stop_feed, stop_a)'
.meas tran halt_a_n  max v(phase_a_n) from=7.25u to=7.7u
.meas tran halt_b_n  max v(phase_b_n) from=7.25u to=7.7u
.meas tran halt_f_n  max v(feed_n)    from=7.25u to=7.7u
.meas tran halted_v  param='max(max(halt_a_n, halt_b_n), halt_f_n)'

* non-overlap gaps at half swing, clk rising at 6.6 us and falling at 6.85 us
.meas tran gap_21   trig v(phi2)      val={vdd/2} fall=1 td=6.5u  targ v(phi1)      val={vdd/2} rise=1 td=6.5u
.meas tran gap_12   trig v(phi1)      val={vdd/2} fall=1 td=6.75u targ v(phi2)      val={vdd/2} rise=1 td=6.75u
.meas tran gap_43   trig v(phi2_shifted) val={vdd/2} fall=1 td=6.75u targ v(phi1_shifted) val={vdd/2} rise=1 td=6.75u
.meas tran gap_34   trig v(phi1_shifted) val={vdd/2} fall=1 td=6.5u  targ v(phi2_shifted) val={vdd/2} rise=1 td=6.5u
.meas tran gap_ba_p trig v(phase_b_p) val={vdd/2} fall=1 td=6.5u  targ v(phase_a_p) val={vdd/2} rise=1 td=6.5u
.meas tran gap_ab_p trig v(phase_a_p) val={vdd/2} fall=1 td=6.75u targ v(phase_b_p) val={vdd/2} rise=1 td=6.75u
.meas tran gap_ba_n trig v(phase_b_n) val={vdd/2} fall=1 td=6.5u  targ v(phase_a_n) val={vdd/2} rise=1 td=6.5u
.meas tran gap_ab_n trig v(phase_a_n) val={vdd/2} fall=1 td=6.75u targ v(phase_b_n) val={vdd/2} rise=1 td=6.75u
.meas tran gap_ns   param='1e9 * min(min(min(min(gap_21, gap_12), min(gap_43, gap_34)), min(gap_ba_p, gap_ab_p)), min(gap_ba_n, gap_ab_n))'

* skipping: skip rises at 7.95 us during a phase 2 and falls at 9.2 us during
* a phase 1. The phase 2 under way must end whole, the cycles from 8.1 to
* 9.6 us must be dropped, and the first plate pulse after 9.6 us must be whole,
* each within 2 ns of the plate pulses of an undisturbed cycle. The same skip
* drives skip_shifted, whose half takes it when phase 1 falls, so that half
* ends its cycle whole at 8.35 us, drops the cycles from 8.35 to 9.35 us and
* starts again whole at 9.35 us.
.meas tran normal_phi1 trig v(phi1) val={vdd/2} rise=1 td=6.5u  targ v(phi1) val={vdd/2} fall=1 td=6.5u
.meas tran normal_phi2 trig v(phi2) val={vdd/2} rise=1 td=6.7u  targ v(phi2) val={vdd/2} fall=1 td=6.7u
.meas tran last_phi2   trig v(phi2) val={vdd/2} rise=1 td=7.8u  targ v(phi2) val={vdd/2} fall=1 td=7.8u
.meas tran drop_phi1   max v(phi1) from=8.15u to=9.55u
.meas tran drop_phi2   max v(phi2) from=8.15u to=9.55u
.meas tran next_rise   when v(phi1)={vdd/2} rise=1 td=9.2u
.meas tran next_phi1   trig v(phi1) val={vdd/2} rise=1 td=9.2u  targ v(phi1) val={vdd/2} fall=1 td=9.2u
.meas tran normal_phi3 trig v(phi1_shifted) val={vdd/2} rise=1 td=6.7u  targ v(phi1_shifted) val={vdd/2} fall=1 td=6.7u
.meas tran normal_phi4 trig v(phi2_shifted) val={vdd/2} rise=1 td=6.5u  targ v(phi2_shifted) val={vdd/2} fall=1 td=6.5u
.meas tran last_phi4   trig v(phi2_shifted) val={vdd/2} rise=1 td=8.0u  targ v(phi2_shifted) val={vdd/2} fall=1 td=8.0u
.meas tran drop_phi3   max v(phi1_shifted) from=8.4u to=9.3u
.meas tran drop_phi4   max v(phi2_shifted) from=8.4u to=9.3u
.meas tran next_rise3  when v(phi1_shifted)={vdd/2} rise=1 td=8.4u
.meas tran next_phi3   trig v(phi1_shifted) val={vdd/2} rise=1 td=8.4u  targ v(phi1_shifted) val={vdd/2} fall=1 td=8.4u
.meas tran pulse_error_ns param='1e9 * max(max(abs(last_phi2 - normal_phi2), abs(next_phi1 - normal_phi1)), max(abs(last_phi4 - normal_phi4), abs(next_phi3 - normal_phi3)))'
.meas tran dropped_v   param='max(max(drop_phi1, drop_phi2), max(drop_phi3, drop_phi4))'
.meas tran skip_whole  param='(pulse_error_ns < 2) && (dropped_v < 0.1) && (next_rise > 9.55u) && (next_rise3 > 9.3u) ? 1 : 0'

* plate level while running
.meas tran phi1_high_v max v(phi1) from=6u to=7u
.end
