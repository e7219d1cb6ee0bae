midloop: Vmid loop response to a load step
* ============================================================================
* midloop.sp  -  Vmid regulation and load-step overshoot
* ============================================================================
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/reference.spice
.include ../cells/mid_regulator.spice
.include ../cells/clock_driver.spice
.include ../cells/mid_pump.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
vground vss 0 0

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------
vclock     clock_in     0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
venable    enable_in    0 pwl(0 0 3u 0 3.001u {vdd})
vprecharge precharge_in 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
xclock_buffer     clock_in     vss vss vdd vdd clk       sky130_fd_sc_hd__buf_4
xenable_buffer    enable_in    vss vss vdd vdd enable    sky130_fd_sc_hd__buf_1
xprecharge_buffer precharge_in vss vss vdd vdd precharge sky130_fd_sc_hd__buf_1
xlow_buffer       vss          vss vss vdd vdd held_low  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Chain under test
* ----------------------------------------------------------------------------
* Zero-volt sources split the regulator and reference supply from the vdrive
* current that the plate drivers draw.
vsense_supply vdd    vdd_regulator 0
vsense_drive  vdrive vdrive_load   0
xreference vdd_regulator vss enable vref bias reference
xregulator vdd_regulator vss clk enable vref bias vmid vdrive vmid_high mid_regulator
xdriver    vdd vss vdrive_load clk enable vmid_high held_low held_low phi1 phi2
+ phase_a_p phase_b_p phase_a_n phase_b_n clock_driver
xpump      vdd vss phi1 phi2 precharge vmid mid_pump

* ----------------------------------------------------------------------------
* Load step
* ----------------------------------------------------------------------------
* A standing 5 uA stands for the high-voltage core between edges. It starts
* when the precharge switch opens, so wake-up is timed under load.
iload vmid vss pwl(0 0 4u 0 4.5u 5u 60u 5u 60.1u 35u)

* ----------------------------------------------------------------------------
* Ripple filter for the measurement
* ----------------------------------------------------------------------------
* Two 0.3 us sections take the 2 MHz pump ripple down to a few mV, so the
* overshoot is read from the loop and not from one clock cycle.
ebuffer  sense  0 vmid 0 1
rfilter1 sense  mid1 1k
cfilter1 mid1   0 300p
rfilter2 mid1   smooth 1k
cfilter2 smooth 0 300p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* overshoot_pct is the rebound of the filtered Vmid above its final value after
* the 30 uA step, in percent of the dip below that final value. vmid_settle_us
* runs from enable to the last time the filtered Vmid is more than 1 % away
* from its level at 55 to 60 us. regulator_ua is the supply current of the
* reference and regulator less the vdrive current.
.control
tran 5n 100u
meas tran vmid_v avg v(vmid) from=55u to=60u
meas tran vdrive_v avg v(vdrive) from=55u to=60u
meas tran vmid_loaded_v avg v(vmid) from=95u to=100u
meas tran vmid_wake_max_v max v(vmid) from=3u to=60u
meas tran supply_ua_raw avg i(vsense_supply) from=55u to=60u
meas tran drive_ua_raw avg i(vsense_drive) from=55u to=60u
meas tran vmid_level_v avg v(smooth) from=55u to=60u
meas tran vmid_final_v avg v(smooth) from=95u to=100u
meas tran vmid_dip_v min v(smooth) from=60u to=100u
meas tran t_dip min_at v(smooth) from=60u to=100u
meas tran vmid_rebound_v max v(smooth) from=$&t_dip to=100u
let late = (abs(v(smooth) - vmid_level_v) gt 0.01*vmid_level_v) * (time lt 60u) * time
let vmid_settle_us = 1e6*(vecmax(late) - 3u)
let regulator_ua = 1e6*(supply_ua_raw - drive_ua_raw)
let dip = vmid_final_v - vmid_dip_v
let rebound = vmid_rebound_v - vmid_final_v
let overshoot_pct = 100*(rebound + abs(rebound))/2/dip
meas tran dbg_vref_a avg v(vref) from=55u to=60u
meas tran dbg_vref_b avg v(vref) from=95u to=100u
meas tran dbg_target_a avg v(xregulator.target) from=55u to=60u
meas tran dbg_target_b avg v(xregulator.target) from=95u to=100u
meas tran dbg_fb_a avg v(xregulator.fb) from=55u to=60u
meas tran dbg_fb_b avg v(xregulator.fb) from=95u to=100u
meas tran dbg_miller_a avg v(xregulator.miller) from=55u to=60u
meas tran dbg_miller_b avg v(xregulator.miller) from=95u to=100u
meas tran dbg_amp_out_a avg v(xregulator.amp_out) from=55u to=60u
meas tran dbg_amp_out_b avg v(xregulator.amp_out) from=95u to=100u
meas tran dbg_amp_d_a avg v(xregulator.amp_d) from=55u to=60u
meas tran dbg_amp_d_b avg v(xregulator.amp_d) from=95u to=100u
meas tran dbg_pass_g_a avg v(xregulator.pass_g) from=55u to=60u
meas tran dbg_pass_g_b avg v(xregulator.pass_g) from=95u to=100u
meas tran dbg_tail_a avg v(xregulator.amp_tail) from=55u to=60u
meas tran dbg_tail_b avg v(xregulator.amp_tail) from=95u to=100u
print vmid_settle_us
print regulator_ua
print overshoot_pct
.endc
.end
