startup: reference wake-up after a supply ramp and after a short power-down
* ============================================================================
* startup.sp  -  reference settling after enable rises
* ============================================================================
.include ../cells/reference.spice
.include ../cells/mid_regulator.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 0

* enable rises at 20 us, drops for 1 us at 40 us and rises again at 41 us
venable enable_in 0 pwl(0 0 20u 0 20.1u {vdd} 40u {vdd} 40.1u 0 41u 0 41.1u {vdd})
vclock  clock_in  0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
xenable_buffer  enable_in vss vss vdd vdd enable  sky130_fd_sc_hd__buf_2
xclock_buffer   clock_in  vss vss vdd vdd clk     sky130_fd_sc_hd__buf_2
xlevel_1_buffer vdd       vss vss vdd vdd level_1 sky130_fd_sc_hd__buf_2
xlevel_0_buffer vss       vss vss vdd vdd level_0 sky130_fd_sc_hd__buf_2

* vmid sits at VDD in power-down and near its set point once awake
vvmid vmid_in 0 pwl(0 0 10u {vdd} 20u {vdd} 25u 3.0)
rvmid vmid_in vmid 1

* ----------------------------------------------------------------------------
* Reference and the comparator on vref
* ----------------------------------------------------------------------------
* A zero-volt source reads the supply of the two blocks apart from the buffers.
vsense vdd vdd_block 0
xreference vdd_block vss enable vref bias reference
xregulator vdd_block vss clk enable level_1 level_0 vref bias vmid skip skip_shifted mid_regulator

* ----------------------------------------------------------------------------
* Settling and power-down current
* ----------------------------------------------------------------------------
* off_na is the current of the reference and the regulator, divider included,
* in power-down with clk running, and skip_off_v the lowest level of skip there.
* Each probe starts above the upper band edge, so its last fall through that
* edge exists even when vref never overshoots.
bprobe1 probe1 0 v=v(vref) + (time < 20.05u ? 2 : 0)
bprobe2 probe2 0 v=v(vref) + (time < 41.05u ? 2 : 0)

.control
tran 100n 60u
meas tran t_enable1 when v(enable)=0.8 rise=1
meas tran t_enable2 when v(enable)=0.8 rise=2
meas tran vref_v find v(vref) at=39.9u
meas tran vref_end_v find v(vref) at=60u
let band_low = 0.99*vref_v
let band_high = 1.01*vref_v
let band_low2 = 0.99*vref_end_v
let band_high2 = 1.01*vref_end_v
meas tran t_low1 when v(vref)=$&band_low cross=last from=20u to=39.9u
meas tran t_high1 when v(probe1)=$&band_high cross=last from=20u to=39.9u
meas tran t_low2 when v(vref)=$&band_low2 cross=last from=41u to=60u
meas tran t_high2 when v(probe2)=$&band_high2 cross=last from=41u to=60u
let first_us = 1e6*((t_low1 + t_high1 + abs(t_low1 - t_high1))/2 - t_enable1)
let restart_us = 1e6*((t_low2 + t_high2 + abs(t_low2 - t_high2))/2 - t_enable2)
let settle_us = (first_us + restart_us + abs(first_us - restart_us))/2
meas tran off_block_a avg i(vsense) from=15u to=19.5u
meas tran off_vmid_a  avg i(vvmid)  from=15u to=19.5u
meas tran skip_off_v  min v(skip)   from=15u to=19.5u
let off_na = 1e9*(off_block_a - off_vmid_a)
print first_us restart_us
print off_na skip_off_v
print settle_us
rusage all
.endc
.end
