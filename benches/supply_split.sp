gaylift_pump supply split bench
* ============================================================================
* supply_split.sp  -  drive run with each block on its own supply
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The common supply and its 1 Ohm are the drive bench's. Each block then has
* its own 0 V source from the common node.
vsupply     supply   0             pwl(0 0 1u {vdd})
rsupply     supply   vdd           1
vlogic      vlogic   0             pwl(0 0 1u {vdd})

vsequencer  vdd      vdd_sequencer 0
vreference  vdd      vdd_reference 0
vregulator  vdd      vdd_regulator 0
vclock      vdd      vdd_clock     0
vmid_pump   vdd      vdd_mid_pump  0
vcore       vdd      vdd_core      0

* ----------------------------------------------------------------------------
* Stimulus, as in the drive bench
* ----------------------------------------------------------------------------
vclk     clk_src  0      pulse(0 {vdd} 0 10n 10n 240n 500n)
vpd      pd_src   0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
vhiz     hiz_src  0      0
vdrive   drv_src  0      pwl(0 {vdd} 22u {vdd} 22.002u 0 72u 0 72.002u {vdd})

xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2

* level 10
vlevel0  lvl0_src 0      0
xblevel1 vlogic   0 0 vlogic vlogic level_1     sky130_fd_sc_hd__buf_2
xblevel0 lvl0_src 0 0 vlogic vlogic level_0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Top level written out
* ----------------------------------------------------------------------------
* Connections are those of the top level. The two Vmid loads and the
* electrodes pass through 0 V sources of their own.
xsequencer  vdd_sequencer 0 clk power_down hiz drive clock_enable reference_enable precharge
+           run_p run_n reset_p reset_n ready sequencer

xreference  vdd_reference 0 reference_enable vref bias reference
xregulator  vdd_regulator 0 clk reference_enable level_1 level_0 vref bias vmid_regulator skip skip_shifted
+           mid_regulator

xclock      vdd_clock 0 clk clock_enable skip skip_shifted run_p run_n
+           phi1 phi2 phi1_shifted phi2_shifted
+           phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n clock_driver
xmid        vdd_mid_pump 0 phi1 phi2 phi1_shifted phi2_shifted precharge vmid mid_pump

xcore       vdd_core 0 vmid_core phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n
+           reset_p reset_n outp outn hv_core

* Vmid loads
vcore_vmid       vmid          vmid_core       0
vregulator_vmid  vmid          vmid_regulator  0

* ----------------------------------------------------------------------------
* Electrodes
* ----------------------------------------------------------------------------
vload_p  outp     load_p 0
vload_n  outn     load_n 0
cloadp   load_p   0      10p
cloadn   load_n   0      10p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Time step bounded as in the drive bench. Every flip-flop's and latch's
* clock, data, asynchronous input and output and the high-pump plates are
* saved for the state count, as in the drive bench.
.save i(vsupply) i(vsequencer) i(vreference) i(vregulator) i(vclock) i(vmid_pump) i(vcore)
+      i(vcore_vmid) i(vregulator_vmid) i(vload_p) i(vload_n)
+      v(outp) v(outn) v(vmid) v(ready) v(vlogic) v(vdd) v(clk) v(power_down) v(hiz) v(drive)
+      v(vdd_sequencer) v(vdd_reference) v(vdd_regulator) v(vdd_clock) v(vdd_mid_pump) v(vdd_core)
+      v(skip) v(skip_shifted) v(reset_p) v(reset_n) v(run_p) v(run_n) v(precharge)
+      v(clock_enable) v(reference_enable) v(phi1) v(phi2)
+      v(xcore.xside_p_plate_a) v(xcore.xside_p_plate_b)
+      v(xcore.xside_n_plate_a) v(xcore.xside_n_plate_b)
+      v(xsequencer.gated_clock) v(xsequencer.enable)
+      v(xsequencer.released) v(xsequencer.released_d)
+      v(xsequencer.count_0) v(xsequencer.count_0_d)
+      v(xsequencer.count_1) v(xsequencer.count_1_d)
+      v(xsequencer.count_2) v(xsequencer.count_2_d)
+      v(xsequencer.hiz_meta) v(xsequencer.hiz_sync)
+      v(xsequencer.power_down_meta) v(xsequencer.power_down_sync)
+      v(xclock.ck1_b) v(xclock.ck2_b) v(xclock.skipping) v(xclock.skipping_shifted)
+      v(xclock.allow_p) v(xclock.allow_n) v(xclock.running_p) v(xclock.running_n)
+      v(xregulator.clock_p) v(xregulator.clock_n) v(xregulator.high_d)
+      v(xregulator.decision) v(xregulator.decision_shifted)
.tran 20n 122u uic

.control
set filetype=binary
run
rusage all
write supply_split.raw

* ----------------------------------------------------------------------------
* Block currents from VDD over the measured period
* ----------------------------------------------------------------------------
meas tran supply_avg     avg i(vsupply)    from=22u to=122u
meas tran sequencer_avg  avg i(vsequencer) from=22u to=122u
meas tran reference_avg  avg i(vreference) from=22u to=122u
meas tran regulator_avg  avg i(vregulator) from=22u to=122u
meas tran clock_avg      avg i(vclock)     from=22u to=122u
meas tran mid_pump_avg   avg i(vmid_pump)  from=22u to=122u
meas tran core_avg       avg i(vcore)      from=22u to=122u
let supply_ua        = -supply_avg*1e6
let sequencer_ua     = sequencer_avg*1e6
let reference_ua     = reference_avg*1e6
let regulator_ua     = regulator_avg*1e6
let clock_driver_ua  = clock_avg*1e6
let mid_pump_ua      = mid_pump_avg*1e6
let hv_core_ua       = core_avg*1e6
let blocks_ua = sequencer_ua + reference_ua + regulator_ua + clock_driver_ua + mid_pump_ua + hv_core_ua

* ----------------------------------------------------------------------------
* Vmid loads and electrodes
* ----------------------------------------------------------------------------
meas tran core_vmid_avg      avg i(vcore_vmid)      from=22u to=122u
meas tran regulator_vmid_avg avg i(vregulator_vmid) from=22u to=122u
let hv_core_vmid_ua   = core_vmid_avg*1e6
let regulator_vmid_ua = regulator_vmid_avg*1e6

* Charge into each electrode over its own pumping half-period. Trapezoidal
* integration rings in a capacitor's current, so the signed current is
* integrated over whole windows and never rectified.
meas tran charge_n integ i(vload_n) from=22u to=72u
meas tran charge_p integ i(vload_p) from=72u to=122u
let load_ua = (charge_n + charge_p)/100e-6*1e6

* Current gain of the two pumps, (N1 + 1)(N2 + 1)
let output_share_ua = 12*load_ua

* ----------------------------------------------------------------------------
* Run checks
* ----------------------------------------------------------------------------
meas tran voh_n avg v(outn) from=70u to=72u
meas tran voh_p avg v(outp) from=120u to=122u
let voh_min_v = min(voh_n, voh_p)

* Every fall of ready after 2.5 us is a false restart, as in the drive bench.
let ready_high = v(ready) gt 0.5*v(vlogic)
let points = length(ready_high)
let ready_before = ready_high[0, points - 2]
let ready_after = ready_high[1, points - 1]
let steady = time[1, points - 1] gt 2.5u
let ready_falls = mean((ready_before and not(ready_after))*steady)*(points - 1)

print supply_ua blocks_ua sequencer_ua reference_ua regulator_ua clock_driver_ua mid_pump_ua hv_core_ua
print hv_core_vmid_ua regulator_vmid_ua load_ua output_share_ua voh_min_v ready_falls
.endc
.end
