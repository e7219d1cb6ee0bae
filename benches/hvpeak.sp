hvpeak: hv_core with Vmid at level 11's ceiling of 3.5 V
* ============================================================================
* hvpeak.sp  -  hv_core pumping from level 11's highest Vmid
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period  = 500n
.param gap     = 20n
.param edge    = 2n
.param width   = {period/2 - gap - edge}
.param half    = 50u
.param t_ramp  = 200n
.param t_start = 6u
.param t_end   = {t_start + 4*half}

* Pumping starts once the reservoir has charged. Run edges fall in the gap
* before a phase b pulse, and every restart begins with the feed line and
* then a whole phase b pulse.
.param t_edge  = {t_start - 10n}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsupply     vdd_source  0    pwl(0 0 {t_ramp} {vdd})
Rsupply     vdd_source  vdd  1

* Vmid at 3.5 V, level 11's ceiling, behind 2 kOhm as on the hvcore bench
Vmid_source vmid_source 0    pwl(0 0 {t_ramp} 3.5)
Rmid        vmid_source vmid 2k
Cmid        vmid        0    500p

* ----------------------------------------------------------------------------
* Clocks and side selection
* ----------------------------------------------------------------------------
Vphase_b phase_b_clock 0 pulse(0 {vdd} {t_start}          {edge} {edge} {width} {period})
Vphase_a phase_a_clock 0 pulse(0 {vdd} {t_start+period/2} {edge} {edge} {width} {period})
Vrun_p   run_p         0 pulse(0 {vdd} {t_edge}        {edge} {edge} {half-edge} {2*half})
Vrun_n   run_n         0 pulse(0 {vdd} {t_edge+half}   {edge} {edge} {half-edge} {2*half})

* kit gates
Xgate_ap phase_a_clock run_p 0 0 vdd vdd phase_a_p sky130_fd_sc_hd__and2_2
Xgate_bp phase_b_clock run_p 0 0 vdd vdd phase_b_p sky130_fd_sc_hd__and2_2
Xgate_an phase_a_clock run_n 0 0 vdd vdd phase_a_n sky130_fd_sc_hd__and2_2
Xgate_bn phase_b_clock run_n 0 0 vdd vdd phase_b_n sky130_fd_sc_hd__and2_2
Xfeed_p  run_p               0 0 vdd vdd feed_p    sky130_fd_sc_hd__buf_2
Xfeed_n  run_n               0 0 vdd vdd feed_n    sky130_fd_sc_hd__buf_2
Xreset_p run_n               0 0 vdd vdd reset_p   sky130_fd_sc_hd__buf_2
Xreset_n run_p               0 0 vdd vdd reset_n   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Core and electrodes
* ----------------------------------------------------------------------------
Xcore vdd 0 vmid phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n reset_p reset_n
+ outp outn hv_core
Cload_p outp 0 10p
Cload_n outn 0 10p

* middle nodes 1 V off their split
.ic v(xcore.xside_p_middle)=1 v(xcore.xside_n_middle)=1

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
* The run starts from rest (uic) to keep the middle nodes' offset. TMAX is
* given explicitly, because a small print step would cap the time step.
.tran 100n {t_end} 0 100n uic

.control
set filetype=binary
run
rusage all
write hvpeak.raw

* times
let half     = 50e-6
let t_start  = 6e-6
let t_first  = t_start + half - 10e-9
let t_rise_n = t_start + 3*half - 10e-9
let t_rise_p = t_start + 2*half - 10e-9
let t_stop_p = t_start + 3*half
let t_stop_n = t_start + 4*half
let t_late_p = t_stop_p - 2e-6
let t_late_n = t_stop_n - 2e-6

* settled levels, last 2 us of the second high half-period of each side
meas tran voh_p_v avg v(outp) from=$&t_late_p to=$&t_stop_p
meas tran voh_n_v avg v(outn) from=$&t_late_n to=$&t_stop_n
let voh_min_v = min(voh_p_v, voh_n_v)
let side_mismatch_pct = 200*abs(voh_p_v - voh_n_v)/(voh_p_v + voh_n_v)

* rising edges, area between the settled level and the output
meas tran area_p integ v(outp) from=$&t_rise_p to=$&t_stop_p
meas tran area_n integ v(outn) from=$&t_rise_n to=$&t_stop_n
let tau_p_us = 1e6*(voh_p_v*(t_stop_p - t_rise_p) - area_p)/voh_p_v
let tau_n_us = 1e6*(voh_n_v*(t_stop_n - t_rise_n) - area_n)/voh_n_v
let t_over_tau = 100/max(tau_p_us, tau_n_us)

* 63.2 % crossings
let level_p = 0.632*voh_p_v
let level_n = 0.632*voh_n_v
meas tran cross_p when v(outp)=$&level_p rise=1 td=$&t_rise_p
meas tran cross_n when v(outn)=$&level_n rise=1 td=$&t_rise_n
let t63_p_us = 1e6*(cross_p - t_rise_p)
let t63_n_us = 1e6*(cross_n - t_rise_n)

* high-pump nodes from the first restart on
meas tran low_p1 min v(xcore.xside_p_node1)  from=$&t_first to=$&t_stop_n
meas tran low_p2 min v(xcore.xside_p_node2)  from=$&t_first to=$&t_stop_n
meas tran low_pm min v(xcore.xside_p_middle) from=$&t_first to=$&t_stop_n
meas tran low_n1 min v(xcore.xside_n_node1)  from=$&t_first to=$&t_stop_n
meas tran low_n2 min v(xcore.xside_n_node2)  from=$&t_first to=$&t_stop_n
meas tran low_nm min v(xcore.xside_n_middle) from=$&t_first to=$&t_stop_n
let node_min_v = min(min(min(low_p1, low_p2), low_pm), min(min(low_n1, low_n2), low_nm))

* plates, from the first restart on
meas tran low_pa min v(xcore.xside_p_plate_a) from=$&t_first to=$&t_stop_n
meas tran low_pb min v(xcore.xside_p_plate_b) from=$&t_first to=$&t_stop_n
meas tran low_na min v(xcore.xside_n_plate_a) from=$&t_first to=$&t_stop_n
meas tran low_nb min v(xcore.xside_n_plate_b) from=$&t_first to=$&t_stop_n
let plate_min_v = min(min(low_pa, low_pb), min(low_na, low_nb))

* cascode gate against each output
let gap_p = v(outp) - v(xcore.vcas)
let gap_n = v(outn) - v(xcore.vcas)
let cascode_margin_v = 5 - max(vecmax(gap_p), vecmax(gap_n))
let vcas_max_v = vecmax(v(xcore.vcas))

* every MIM of the core over the whole run
let cap_p1 = abs(v(xcore.xside_p_node1) - v(xcore.xside_p_plate_a))
let cap_p2 = abs(v(xcore.xside_p_node2) - v(xcore.xside_p_middle))
let cap_p3 = abs(v(xcore.xside_p_middle) - v(xcore.xside_p_plate_b))
let cap_n1 = abs(v(xcore.xside_n_node1) - v(xcore.xside_n_plate_a))
let cap_n2 = abs(v(xcore.xside_n_node2) - v(xcore.xside_n_middle))
let cap_n3 = abs(v(xcore.xside_n_middle) - v(xcore.xside_n_plate_b))
let cap_p_max = max(max(vecmax(cap_p1), vecmax(cap_p2)), vecmax(cap_p3))
let cap_n_max = max(max(vecmax(cap_n1), vecmax(cap_n2)), vecmax(cap_n3))
let cap_max_v = max(max(cap_p_max, cap_n_max), vcas_max_v)

* Vmid current over the last drive period
meas tran vmid_charge integ i(Vmid_source) from=$&t_rise_p to=$&t_stop_n
let vmid_ua = -1e6*vmid_charge/(t_stop_n - t_rise_p)
meas tran vmid_min_v min v(vmid) from=$&t_first to=$&t_stop_n

* highest output over the whole run
let voh_max_v = max(vecmax(v(outp)), vecmax(v(outn)))

* Plate pulses above half of Vmid in each side's last high half-period, one
* a clock cycle (100) while its shifters flip
let above_pa = v(xcore.xside_p_plate_a) gt 0.5*v(vmid)
let above_pb = v(xcore.xside_p_plate_b) gt 0.5*v(vmid)
let above_na = v(xcore.xside_n_plate_a) gt 0.5*v(vmid)
let above_nb = v(xcore.xside_n_plate_b) gt 0.5*v(vmid)
let points = length(time)
let late_p = (time[1, points - 1] gt t_rise_p) and (time[1, points - 1] lt t_stop_p)
let late_n = (time[1, points - 1] gt t_rise_n) and (time[1, points - 1] lt t_stop_n)
let rises_pa = mean((above_pa[1, points - 1] and not(above_pa[0, points - 2]))*late_p)*(points - 1)
let rises_pb = mean((above_pb[1, points - 1] and not(above_pb[0, points - 2]))*late_p)*(points - 1)
let rises_na = mean((above_na[1, points - 1] and not(above_na[0, points - 2]))*late_n)*(points - 1)
let rises_nb = mean((above_nb[1, points - 1] and not(above_nb[0, points - 2]))*late_n)*(points - 1)
let plate_pulses = min(min(rises_pa, rises_pb), min(rises_na, rises_nb))

print voh_max_v plate_pulses
print voh_p_v voh_n_v voh_min_v side_mismatch_pct node_min_v cascode_margin_v vcas_max_v vmid_ua vmid_min_v
print plate_min_v cap_max_v t_over_tau tau_p_us tau_n_us t63_p_us t63_n_us
.endc
.end
