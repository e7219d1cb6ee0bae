hv_core driven side by side at 10 kHz
* ============================================================================
* hvcore.sp  -  hv_core pumping outp and outn in turn
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/hv_core.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period   = 500n
.param gap      = 20n
.param edge     = 2n
.param width    = {period/2 - gap - edge}
.param half     = 50u
.param t_ramp   = 200n
.param t_start  = 1u
.param t_end    = {t_start + 4*half}

* run edges fall inside the gap before a phase b pulse, so every restart
* begins with phase b
.param t_edge   = {t_start - 10n}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsupply     vdd_source  0    pwl(0 0 {t_ramp} {vdd})
Rsupply     vdd_source  vdd  1
Vmid_source vmid_source 0    pwl(0 0 {t_ramp} 3.3)
Rmid        vmid_source vmid 3k
Cmid        vmid        0    200p

* ----------------------------------------------------------------------------
* Clocks and side selection
* ----------------------------------------------------------------------------
Vphase_b phase_b_clock 0 pulse(0 {vdd} {t_start}          {edge} {edge} {width} {period})
Vphase_a phase_a_clock 0 pulse(0 {vdd} {t_start+period/2} {edge} {edge} {width} {period})
Vrun_p   run_p         0 pulse(0 {vdd} {t_edge}        {edge} {edge} {half-edge} {2*half})
Vrun_n   run_n         0 pulse(0 {vdd} {t_edge+half}   {edge} {edge} {half-edge} {2*half})
Vreset_n reset_n_in    0 pulse(0 {vdd} {t_edge}        {edge} {edge} {half-edge} {2*half})
Vreset_p reset_p_in    0 pulse({vdd} 0 {t_edge}        {edge} {edge} {half-edge} {2*half})

* gating and buffers from the kit
Xgate_ap phase_a_clock run_p 0 0 vdd vdd phase_a_p sky130_fd_sc_hd__and2_2
Xgate_bp phase_b_clock run_p 0 0 vdd vdd phase_b_p sky130_fd_sc_hd__and2_2
Xgate_an phase_a_clock run_n 0 0 vdd vdd phase_a_n sky130_fd_sc_hd__and2_2
Xgate_bn phase_b_clock run_n 0 0 vdd vdd phase_b_n sky130_fd_sc_hd__and2_2
Xbuf_rp  reset_p_in          0 0 vdd vdd reset_p   sky130_fd_sc_hd__buf_2
Xbuf_rn  reset_n_in          0 0 vdd vdd reset_n   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Core and loads
* ----------------------------------------------------------------------------
Xcore vdd 0 vmid phase_a_p phase_b_p phase_a_n phase_b_n reset_p reset_n outp outn hv_core
Cload_p outp 0 10p
Cload_n outn 0 10p

* ----------------------------------------------------------------------------
* Measurement helpers
* ----------------------------------------------------------------------------
* The rise threshold is taken from the level outp reached in its first high
* half-period, held on a bench capacitor, because a .meas result cannot feed
* a later WHEN.
Vsample sample 0 pwl(0 1 {t_start+half-60n} 1 {t_start+half-50n} 0)
Ssample outp held sample 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15
Chold   held    0 1p
E63     level63 0 held 0 0.632
Estress_p stress_p 0 outp xcore.vcas 1
Estress_n stress_n 0 outn xcore.vcas 1

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(level63) v(stress_p) v(stress_n) v(xcore.vcas) i(Vmid_source)
+ v(xcore.xside_p.node1) v(xcore.xside_p.node2) v(xcore.xside_n.node1) v(xcore.xside_n.node2)
* start from rest (uic), because the midpoint of the series top capacitor
* has no DC path and the operating point is singular
.tran 5n {t_end} uic

.meas tran voh_p_v  avg v(outp) from={t_start+3*half-2u} to={t_start+3*half}
.meas tran voh_n_v  avg v(outn) from={t_start+4*half-2u} to={t_start+4*half}
.meas tran t_rise   when v(outp)=v(level63) rise=1 td={t_start+2*half}
.meas tran tau_us   param='(t_rise - t_start - 2*half)*1e6'

.meas tran low_p1   min v(xcore.xside_p.node1) from={t_start} to={t_end}
.meas tran low_p2   min v(xcore.xside_p.node2) from={t_start} to={t_end}
.meas tran low_n1   min v(xcore.xside_n.node1) from={t_start} to={t_end}
.meas tran low_n2   min v(xcore.xside_n.node2) from={t_start} to={t_end}
.meas tran node_min_v param='min(min(low_p1, low_p2), min(low_n1, low_n2))'

.meas tran vcas_v   avg v(xcore.vcas) from={t_start+3*half-2u} to={t_start+3*half}
.meas tran stress_pmax max v(stress_p) from={t_start} to={t_end}
.meas tran stress_nmax max v(stress_n) from={t_start} to={t_end}
.meas tran cascode_margin_v param='5.0 - max(stress_pmax, stress_nmax)'

.meas tran vmid_avg avg i(Vmid_source) from={t_start+2*half} to={t_end}
.meas tran vmid_ua  param='-vmid_avg*1e6'
.end
