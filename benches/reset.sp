reset fall of one pumped output
* ============================================================================
* reset.sp  -  hv_core output fall time at reset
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
.param pulses   = 80
.param t_ramp   = 200n
.param t_start  = 1u
.param t_stop   = {t_start + pulses*period}
.param t_reset  = {t_stop + 1u}
.param t_end    = {t_reset + 3u}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsupply     vdd_source  0   pwl(0 0 {t_ramp} {vdd})
Rsupply     vdd_source  vdd 1
Vmid_source vmid_source 0   pwl(0 0 {t_ramp} 3.3)
Rmid        vmid_source vmid 3k
Cmid        vmid        0    200p

* ----------------------------------------------------------------------------
* Phase lines and resets through kit buffers
* ----------------------------------------------------------------------------
* phase b leads, as after every restart
Vphase_b phase_b_in 0 pulse(0 {vdd} {t_start}          {edge} {edge} {width} {period} {pulses})
Vphase_a phase_a_in 0 pulse(0 {vdd} {t_start+period/2} {edge} {edge} {width} {period} {pulses})
Vreset_p reset_p_in 0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd})
Vreset_n reset_n_in 0 {vdd}
Vlow     low        0 0

Xbuf_a  phase_a_in 0 0 vdd vdd phase_a_p sky130_fd_sc_hd__buf_2
Xbuf_b  phase_b_in 0 0 vdd vdd phase_b_p sky130_fd_sc_hd__buf_2
Xbuf_an low        0 0 vdd vdd phase_a_n sky130_fd_sc_hd__buf_2
Xbuf_bn low        0 0 vdd vdd phase_b_n sky130_fd_sc_hd__buf_2
Xbuf_rp reset_p_in 0 0 vdd vdd reset_p   sky130_fd_sc_hd__buf_2
Xbuf_rn reset_n_in 0 0 vdd vdd reset_n   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Core and loads
* ----------------------------------------------------------------------------
Xcore vdd 0 vmid phase_a_p phase_b_p phase_a_n phase_b_n reset_p reset_n outp outn hv_core
Cload_p outp 0 10p
Cload_n outn 0 10p

* ----------------------------------------------------------------------------
* Level sampled just before reset
* ----------------------------------------------------------------------------
* The 90 % and 10 % thresholds depend on the pumped level, which a .meas
* cannot pass on to a later WHEN, so the level is held on a bench capacitor.
Vsample sample 0 pwl(0 1 {t_reset-60n} 1 {t_reset-50n} 0)
Ssample outp held sample 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15
Chold   held    0 1p
E90     level90 0 held 0 0.9
E10     level10 0 held 0 0.1

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.save v(outp) v(level90) v(level10) v(held)
* start from rest (uic), because the midpoint of the series top capacitor
* has no DC path and the operating point is singular
.tran 5n {t_end} uic
.meas tran voh_v   find v(held) at={t_reset}
.meas tran t_high  when v(outp)=v(level90) fall=1 td={t_reset-40n}
.meas tran t_low   when v(outp)=v(level10) fall=1 td={t_reset-40n}
.meas tran fall_us param='(t_low - t_high)*1e6'
.end
