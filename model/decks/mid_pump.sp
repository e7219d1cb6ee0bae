model: mid pump held at two Vmid levels, then stopped for its reservoir
* ============================================================================
* mid_pump.sp  -  mid pump load line and reservoir capacitance
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The two levels straddle the 3.0 V set point, so the fitted line is the pump
* near its working point. The ramp after the stop reads the vmid capacitance.
.param level_low  = 2.8
.param level_high = 3.2
.param t_step     = 10u
.param t_stop     = 20u
.param t_ramp     = 20.5u
.param t_end      = 21.5u
.param ramp_low   = 2.9

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply supply_in 0 {vdd}
rsupply supply_in vdd 1
vbench  bench_in  0 {vdd}
rbench  bench_in  vbench 1

* vmid is held by a bench source through 1 Ohm, so the pump's current is read
* at a fixed level without waiting for the 500 pF reservoir to settle.
vforce  force_in  0 pwl(0 {level_low} {t_step} {level_low} {t_step + 10n} {level_high}
+                       {t_ramp} {level_high} {t_end} {ramp_low})
rforce  force_in  vmid 1

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------
vclock  clock_in  0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
venable enable_in 0 pwl(0 0 200n 0 201n {vdd} {t_stop} {vdd} {t_stop + 1n} 0)
xclock_buffer  clock_in  0 0 vbench vbench clk          sky130_fd_sc_hd__buf_4
xenable_buffer enable_in 0 0 vbench vbench clock_enable sky130_fd_sc_hd__buf_1
xlow_buffer    0         0 0 vbench vbench held_low     sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
xdriver vdd 0 clk clock_enable held_low held_low held_low held_low
+ phi1 phi2 phi1_shifted phi2_shifted phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n clock_driver
xpump   vdd 0 phi1 phi2 phi1_shifted phi2_shifted held_low vmid mid_pump

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(vmid) i(vforce)
.tran 10n {t_end} 0 10n

.control
run
rusage all

* last 8 cycles of each level
meas tran level_low_v   avg v(vmid)    from=6u  to=10u
meas tran level_high_v  avg v(vmid)    from=16u to=20u
meas tran force_low_a   avg i(vforce)  from=6u  to=10u
meas tran force_high_a  avg i(vforce)  from=16u to=20u
meas tran early_high_a  avg i(vforce)  from=12u to=16u

* charge drawn back through the source while vmid ramps down, pump stopped
meas tran ramp_start_v  find v(vmid)   at=20.5u
meas tran ramp_end_v    find v(vmid)   at=21.5u
meas tran ramp_charge   integ i(vforce) from=20.5u to=21.5u

let current_low_ua   = force_low_a*1e6
let current_high_ua  = force_high_a*1e6
let settle_high_ua   = early_high_a*1e6
let reservoir_pf     = ramp_charge/(ramp_start_v - ramp_end_v)*1e12
print level_low_v level_high_v current_low_ua current_high_ua settle_high_ua reservoir_pf
.endc
.end
