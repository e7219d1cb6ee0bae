midpump testbench
* ============================================================================
* midpump.sp  -  mid pump clocked by the clock driver
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/clock_driver.spice
.include ../cells/mid_pump.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param period     = 500n
.param t_stop     = 40u
.param t_window   = 2u
.param bottom_c   = 1.0p
.param stage_c    = {55 * sw_cap_mim_ca * (30 + sw_cap_mim_dw * 1e6)**2}
* bottom_c repeats the pump's bottom-plate estimate, and stage_c is one stage
* of 55 MIM cells at the corner's capacitance.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply  supply_in 0 {vdd}
rsupply  supply_in vdd 1
vbench   bench_in  0 {vdd}
rbench   bench_in  vbench 1
* vdrive is set per corner to the level that holds Vmid at 3.3 V under the
* full high-pump load of about 10 uA, so with this 5 uA sink Vmid settles
* about 0.1 V higher.
bdrive   drive_set 0 v = vdd < 1.7 ? 1.45 : (vdd > 1.9 ? (temper > 50 ? 1.15 : 1.27) : 1.3)
vmeter   drive_set drive_in 0
rdrive   drive_in  vdrive 2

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
xdriver vdd 0 vdrive clk clock_enable held_low held_low held_low phi1 phi2
+ phase_a_p phase_b_p phase_a_n phase_b_n clock_driver
xpump   vdd 0 phi1 phi2 precharge vmid mid_pump
iload   vmid 0 5u

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(vmid) v(vdrive) v(phi1) v(phi2) i(vsupply) i(vmeter)
.tran 1n {t_stop}

.meas tran vdrive_v    avg v(vdrive)  from={t_stop - t_window} to={t_stop}
.meas tran vmid_v      avg v(vmid)    from={t_stop - t_window} to={t_stop}
.meas tran supply_a    avg i(vsupply) from={t_stop - t_window} to={t_stop}
.meas tran drive_a     avg i(vmeter)  from={t_stop - t_window} to={t_stop}
.meas tran phi1_high   max v(phi1)    from={t_stop - t_window} to={t_stop}
.meas tran phi1_low    min v(phi1)    from={t_stop - t_window} to={t_stop}
.meas tran phi2_high   max v(phi2)    from={t_stop - t_window} to={t_stop}
.meas tran phi2_low    min v(phi2)    from={t_stop - t_window} to={t_stop}
.meas tran supply_ua   param='-supply_a * 1e6'
.meas tran vdrive_ua   param='drive_a * 1e6'
.meas tran bottom_plate_ua  param='bottom_c * (2 * (phi1_high - phi1_low) + (phi2_high - phi2_low)) / period * 1e6'
.meas tran bottom_plate_pct param='100 * bottom_c / stage_c'
.end
