model: one side of hv_core pumping for a half-period from a fixed Vmid
* ============================================================================
* high_pump.sp  -  high pump's alpha and diode drops at the half-period's end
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
.param t_start = 2u
.param t_end   = {t_start + half}
.param vmid_level = 3.0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Vmid comes from a bench source through 1 Ohm, so the figures belong to the
* high pump alone and not to the reservoir's sag during the edge.
vsupply     vdd_source  0    pwl(0 0 {t_ramp} {vdd})
rsupply     vdd_source  vdd  1
vmid_source vmid_source 0    pwl(0 0 {t_ramp} {vmid_level})
rmid        vmid_source vmid 1

* ----------------------------------------------------------------------------
* Clocks and side selection
* ----------------------------------------------------------------------------
* Side p runs from t_start, its feed line first and then a whole phase b;
* side n stays reset.
vphase_b phase_b_clock 0 pulse(0 {vdd} {t_start}          {edge} {edge} {width} {period})
vphase_a phase_a_clock 0 pulse(0 {vdd} {t_start+period/2} {edge} {edge} {width} {period})
vrun_p   run_p         0 pwl(0 0 {t_start - 10n} 0 {t_start - 8n} {vdd})
xgate_a  phase_a_clock run_p 0 0 vdd vdd phase_a_p sky130_fd_sc_hd__and2_2
xgate_b  phase_b_clock run_p 0 0 vdd vdd phase_b_p sky130_fd_sc_hd__and2_2
xfeed_p  run_p               0 0 vdd vdd feed_p    sky130_fd_sc_hd__buf_2
xreset_n run_p               0 0 vdd vdd reset_n   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Core and electrodes
* ----------------------------------------------------------------------------
xcore vdd 0 vmid phase_a_p phase_b_p 0 0 feed_p 0 0 reset_n outp outn hv_core
cload_p outp 0 10p
cload_n outn 0 10p

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(outp) v(vmid) v(xcore.xside_p_feed_line)
+ v(xcore.xside_p_node1) v(xcore.xside_p_node2)
+ v(xcore.xside_p_plate_a) v(xcore.xside_p_plate_b)
.tran 100n {t_end} 0 100n

.control
run
rusage all

* Each level is read 200 ns into the last phase b and phase a pulses, when the
* diodes have passed their charge, and not as a max or min, which would take
* in the plates' edge spikes.
let t_end     = 52e-6
let t_late    = t_end - 2e-6
let t_phase_b = t_end - 500e-9 + 200e-9
let t_phase_a = t_end - 250e-9 + 200e-9
meas tran out_v       avg  v(outp)                    from=$&t_late to=$&t_end
meas tran vmid_v      avg  v(vmid)                    from=$&t_late to=$&t_end
meas tran feed_v      find v(xcore.xside_p_feed_line) at=$&t_phase_b
meas tran plate_a_low find v(xcore.xside_p_plate_a)   at=$&t_phase_b
meas tran plate_b_top find v(xcore.xside_p_plate_b)   at=$&t_phase_b
meas tran node1_low   find v(xcore.xside_p_node1)     at=$&t_phase_b
meas tran node2_top   find v(xcore.xside_p_node2)     at=$&t_phase_b
meas tran out_b       find v(outp)                    at=$&t_phase_b
meas tran plate_a_top find v(xcore.xside_p_plate_a)   at=$&t_phase_a
meas tran plate_b_low find v(xcore.xside_p_plate_b)   at=$&t_phase_a
meas tran node1_top   find v(xcore.xside_p_node1)     at=$&t_phase_a
meas tran node2_low   find v(xcore.xside_p_node2)     at=$&t_phase_a

* rising edge, area between the settled level and the output
let t_rise = 2e-6 - 10e-9
let deficit = out_v - v(outp)
meas tran edge_area integ deficit from=$&t_rise to=$&t_end
let edge_tau_us = 1e6*edge_area/out_v

print out_v vmid_v feed_v out_b plate_a_top plate_a_low plate_b_top plate_b_low
print node1_top node1_low node2_top node2_low edge_tau_us
.endc
.end
