midpump: mid pump clocked by the clock driver at full strength
* ============================================================================
* midpump.sp  -  mid pump output, plate rail and supply split
* ============================================================================
.include ../cells/clock_driver.spice
.include ../cells/mid_pump.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* bottom_c repeats the pump's bottom-plate estimate, and stage_c is one stage
* of a half pump, 28 MIM cells at the corner's capacitance.
.param period   = 500n
.param t_stop   = 30u
.param t_window = 4u
.param load     = 100u
.param bottom_c = 0.5p
.param stage_c  = {28 * sw_cap_mim_ca * (30 + sw_cap_mim_dw * 1e6)**2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The driver and the pump's diode chain have their own sources, so the plate
* current and the input current are read apart.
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
venable    enable_in    0 pwl(0 0 200n 0 201n {vdd})
vprecharge precharge_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xclk_buf       clk_in       0 0 vbench vbench clk          sky130_fd_sc_hd__buf_4
xenable_buf    enable_in    0 0 vbench vbench clock_enable sky130_fd_sc_hd__buf_1
xprecharge_buf precharge_in 0 0 vbench vbench precharge    sky130_fd_sc_hd__buf_1
xlow_buf       0            0 0 vbench vbench held_low     sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
xdriver vdd 0 clk clock_enable held_low held_low held_low held_low
+ phi1 phi2 phi1_shifted phi2_shifted phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n clock_driver
xpump   vpump 0 phi1 phi2 phi1_shifted phi2_shifted precharge vmid mid_pump
iload   vmid 0 {load}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(vmid) v(xdriver.vdrive) v(phi1) v(phi2) v(phi1_shifted) v(phi2_shifted) i(vsupply) i(vpump)
.tran 10n {t_stop}

.meas tran vdrive_v      avg v(xdriver.vdrive) from={t_stop - t_window} to={t_stop}
.meas tran vdrive_min_v  min v(xdriver.vdrive) from={t_stop - t_window} to={t_stop}
.meas tran vmid_v        avg v(vmid)           from={t_stop - t_window} to={t_stop}
.meas tran vmid_high     max v(vmid)           from={t_stop - t_window} to={t_stop}
.meas tran vmid_low      min v(vmid)           from={t_stop - t_window} to={t_stop}
.meas tran vmid_ripple_v param='vmid_high - vmid_low'
.meas tran driver_a      avg i(vsupply)        from={t_stop - t_window} to={t_stop}
.meas tran input_a       avg i(vpump)          from={t_stop - t_window} to={t_stop}
.meas tran phi1_high     max v(phi1)           from={t_stop - t_window} to={t_stop}
.meas tran phi1_low      min v(phi1)           from={t_stop - t_window} to={t_stop}
.meas tran phi2_high     max v(phi2)           from={t_stop - t_window} to={t_stop}
.meas tran phi2_low      min v(phi2)           from={t_stop - t_window} to={t_stop}
.meas tran phi3_high     max v(phi1_shifted)   from={t_stop - t_window} to={t_stop}
.meas tran phi3_low      min v(phi1_shifted)   from={t_stop - t_window} to={t_stop}
.meas tran phi4_high     max v(phi2_shifted)   from={t_stop - t_window} to={t_stop}
.meas tran phi4_low      min v(phi2_shifted)   from={t_stop - t_window} to={t_stop}
.meas tran driver_ua     param='-driver_a * 1e6'
.meas tran input_ua      param='-input_a * 1e6'
.meas tran supply_ua     param='driver_ua + input_ua'
.meas tran supply_ratio  param='supply_ua / (load * 1e6)'
.meas tran bottom_plate_ua  param='bottom_c * (2 * (phi1_high - phi1_low) + (phi2_high - phi2_low) + 2 * (phi3_high - phi3_low) + (phi4_high - phi4_low)) / period * 1e6'
.meas tran bottom_plate_pct param='100 * bottom_c / stage_c'
.end
