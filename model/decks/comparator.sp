model: Vmid trip point of the clocked comparator on a slow ramp
* ============================================================================
* comparator.sp  -  divided Vmid trip point against the reference
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The ramp climbs 2.5 mV a clock cycle, a fiftieth of one mid-pump step at tt.
.param ramp_low   = 2.8
.param ramp_high  = 3.2
.param t_rise     = 6u
.param t_top      = 86u

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1

venable enable_in 0 pwl(0 0 500n 0 501n {vdd})
vclock  clock_in  0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
xenable_buffer  enable_in 0 0 vdd vdd enable  sky130_fd_sc_hd__buf_2
xclock_buffer   clock_in  0 0 vdd vdd clk     sky130_fd_sc_hd__buf_4
xlevel_1_buffer vdd       0 0 vdd vdd level_1 sky130_fd_sc_hd__buf_2
xlevel_0_buffer 0         0 0 vdd vdd level_0 sky130_fd_sc_hd__buf_2

vvmid vmid_in 0 pwl(0 {ramp_low} {t_rise} {ramp_low} {t_top} {ramp_high})
rvmid vmid_in vmid 1

* ----------------------------------------------------------------------------
* Reference and regulator
* ----------------------------------------------------------------------------
xreference vdd 0 enable vref bias reference
xregulator vdd 0 clk enable level_1 level_0 vref bias vmid skip skip_shifted mid_regulator

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(vmid) v(skip) v(vref) v(vdd)
.tran 10n {t_top} 0 50n

.control
run
rusage all

* skip must be low when the ramp starts, and its first rise after that is the trip
meas tran supply_v     find v(vdd)  at=6u
meas tran skip_start_v find v(skip) at=6u
let half_supply = 0.5*supply_v
meas tran trip_at      when v(skip)=$&half_supply rise=1 td=6u
meas tran trip_v       find v(vmid) at=trip_at
meas tran vref_v       avg  v(vref) from=6u to=86u
print skip_start_v trip_v vref_v
.endc
.end
