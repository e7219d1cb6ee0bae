midloop: Vmid regulation, wake-up lift and load step
* ============================================================================
* midloop.sp  -  reference, regulator, clock driver and mid pump together
* ============================================================================
.include ../cells/reference.spice
.include ../cells/mid_regulator.spice
.include ../cells/clock_driver.spice
.include ../cells/mid_pump.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vbench  bench_in 0 {vdd}
rbench  bench_in vbench 1

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------
* Power-down until 2 us, awake from 2 to 34 us, down again for 1 us and awake
* to the end, so the second wake-up lifts vmid from VDD at full strength.
vclock     clock_in     0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
venable    enable_in    0 pwl(0 0 2u 0 2.001u {vdd} 34u {vdd} 34.001u 0 35u 0 35.001u {vdd})
vprecharge precharge_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 34u 0 34.001u {vdd} 35u {vdd} 35.001u 0)
xclock_buffer     clock_in     vss vss vbench vbench clk       sky130_fd_sc_hd__buf_4
xenable_buffer    enable_in    vss vss vbench vbench enable    sky130_fd_sc_hd__buf_1
xprecharge_buffer precharge_in vss vss vbench vbench precharge sky130_fd_sc_hd__buf_1
xlow_buffer       vss          vss vss vbench vbench held_low  sky130_fd_sc_hd__buf_1
xlevel_1_buffer   vbench       vss vss vbench vbench level_1   sky130_fd_sc_hd__buf_1
xlevel_0_buffer   vss          vss vss vbench vbench level_0   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Chain under test
* ----------------------------------------------------------------------------
* A zero-volt source splits the reference and regulator supply from the rest.
vsense_regulator vdd vdd_regulator 0
xreference vdd_regulator vss enable vref bias reference
xregulator vdd_regulator vss clk enable level_1 level_0 vref bias vmid skip skip_shifted mid_regulator
xdriver    vdd vss clk enable skip skip_shifted held_low held_low
+ phi1 phi2 phi1_shifted phi2_shifted phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n clock_driver
xpump      vdd vss phi1 phi2 phi1_shifted phi2_shifted precharge vmid mid_pump

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* 5 uA stands for the high-voltage core between edges. The 30 uA step comes
* at 20 us, 8 us after the slowest wake-up lift (ss_cold, capacitors low) has
* reached the set point.
iload vmid vss pwl(0 0 2u 0 2.5u 5u 20u 5u 20.1u 35u)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* overshoot_pct is the rebound of vmid above its final level after the step,
* in percent of the dip from the level before the step, both read from vmid
* averaged over a sliding 4 us window so that the skipping ripple is not taken
* as rebound. The dip counts from the level before the step because skipping
* settles within a cycle, so the mean falls straight to its loaded level and a
* dip measured below that level is only the beat of the skip pattern.
*
* The second lift runs against the 35 uA load and takes 10.2 us at ss_cold,
* so the run ends 13 us after the second wake-up.
.control
save v(vmid) i(vsupply) i(vsense_regulator) v(vref)
tran 100n 48u
rusage all

meas tran vmid_v        avg v(vmid) from=14u to=20u
meas tran vmid_max_v    max v(vmid) from=2u  to=48u
meas tran vmid_light_hi max v(vmid) from=14u to=20u
meas tran vmid_light_lo min v(vmid) from=14u to=20u
meas tran vmid_heavy_hi max v(vmid) from=26u to=34u
meas tran vmid_heavy_lo min v(vmid) from=26u to=34u
meas tran t_wake        when v(vmid)=2.9 rise=1 from=2u
meas tran t_lift        when v(vmid)=2.9 rise=1 from=35u
meas tran supply_a      avg i(vsupply)          from=26u to=34u
meas tran regulator_a   avg i(vsense_regulator) from=26u to=34u
meas tran vref_v        avg v(vref)             from=14u to=20u
let light = vmid_light_hi - vmid_light_lo
let heavy = vmid_heavy_hi - vmid_heavy_lo
let vmid_ripple_v = (light + heavy + abs(light - heavy))/2
let wake_us = 1e6*(t_wake - 2u)
let lift_us = 1e6*(t_lift - 35u)
let supply_ua = -1e6*supply_a
let regulator_ua = 1e6*regulator_a
print vmid_v vmid_max_v vmid_ripple_v
print wake_us lift_us supply_ua regulator_ua

* Sliding 4 us mean on the 100 ns grid
* Sample k of the mean covers grid samples k+1 to k+40 and ends at
* (k + 40) x 100 ns, so 17 us is k = 130, 20 us is k = 160, 26 us is k = 220
* and 34 us is k = 300.
linearize v(vmid)
let count = length(v(vmid))
let running = avg(v(vmid))
let index = vector(count)
let total = running*(index + 1)
let window = (total[40,480] - total[0,440])/40

* Levels before and after the step
* The level before the step takes only windows that start after the slowest
* wake-up lift has ended (13.1 us). The dip is looked for over the step's
* response, the windows that end within 6 us of the step, and the rebound
* from the dip to the end of the loaded span, so a later trough of the skip
* beat is not read as the dip.
let before_v = mean(window[130,159])
let final_v = mean(window[220,299])
let loaded = window[160,299]
let dip_low = vecmin(window[160,219])
let at_dip = loaded eq dip_low
let past_dip = avg(at_dip) gt 0
let rebound_high = vecmax(loaded*past_dip + (1 - past_dip)*dip_low)
let dip = before_v - dip_low
let rebound = rebound_high - final_v
let overshoot_pct = 100*(rebound + abs(rebound))/2/dip
print before_v final_v dip rebound
print overshoot_pct
.endc
.end
