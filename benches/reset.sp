reset: output fall of one pumped hv_core side
* ============================================================================
* reset.sp  -  hv_core output fall time at reset
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period  = 500n
.param gap     = 20n
.param edge    = 2n
.param width   = {period/2 - gap - edge}
.param pulses  = 80
.param t_ramp  = 200n
.param t_start = 6u
.param reset_delay = 0
.param reset_shift = {reset_delay}
.param t_reset = {t_start + pulses*period - 10n + reset_shift}
.param t_end   = {t_reset + 3u}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vsupply     vdd_source  0    pwl(0 0 {t_ramp} {vdd})
Rsupply     vdd_source  vdd  1
Vmid_source vmid_source 0    pwl(0 0 {t_ramp} 3.0)
Rmid        vmid_source vmid 2k
Cmid        vmid        0    500p

* ----------------------------------------------------------------------------
* Phase, feed and reset lines through kit gates
* ----------------------------------------------------------------------------
* outp pumps from rest once the reservoir has charged, starting with its feed line and phase b, and is reset
* in the gap after its last phase a pulse, as the sequencer does at a drive
* edge. outn is held reset throughout.
Vphase_b phase_b_clock 0 pulse(0 {vdd} {t_start}          {edge} {edge} {width} {period})
Vphase_a phase_a_clock 0 pulse(0 {vdd} {t_start+period/2} {edge} {edge} {width} {period})
Vrun_p   run_p         0 pwl(0 0 {t_start-10n} 0 {t_start-10n+edge} {vdd} {t_reset} {vdd} {t_reset+edge} 0)
Vreset_p reset_in      0 pwl(0 0 {t_reset} 0 {t_reset+edge} {vdd})
Vlow     low           0 0

Xgate_ap phase_a_clock run_p 0 0 vdd vdd phase_a_p sky130_fd_sc_hd__and2_2
Xgate_bp phase_b_clock run_p 0 0 vdd vdd phase_b_p sky130_fd_sc_hd__and2_2
Xfeed_p  run_p               0 0 vdd vdd feed_p    sky130_fd_sc_hd__buf_2
Xreset_p reset_in            0 0 vdd vdd reset_p   sky130_fd_sc_hd__buf_2
Xlow_a   low                 0 0 vdd vdd phase_a_n sky130_fd_sc_hd__buf_2
Xlow_b   low                 0 0 vdd vdd phase_b_n sky130_fd_sc_hd__buf_2
Xlow_f   low                 0 0 vdd vdd feed_n    sky130_fd_sc_hd__buf_2
Xreset_n vdd                 0 0 vdd vdd reset_n   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Core and electrodes
* ----------------------------------------------------------------------------
Xcore vdd 0 vmid phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n reset_p reset_n
+ outp outn hv_core
Cload_p outp 0 10p
Cload_n outn 0 10p

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.save v(outp) v(reset_in)

* The run starts from rest (uic), because the middle nodes of the series
* pairs have no DC path while their side runs. TMAX is given explicitly,
* because a small print step would cap the time step.
.tran 100n {t_end} 0 100n uic

.control
run
rusage all

meas tran t_reset when v(reset_in)=0.9 rise=1
meas tran voh_v find v(outp) at=$&t_reset
let level_90 = 0.9*voh_v
let level_10 = 0.1*voh_v
meas tran t_high when v(outp)=$&level_90 fall=1 td=$&t_reset
meas tran t_low  when v(outp)=$&level_10 fall=1 td=$&t_reset
let fall_us = 1e6*(t_low - t_high)

print voh_v fall_us
.endc
.end
