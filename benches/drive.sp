gaylift_pump drive bench
* ============================================================================
* drive.sp  -  wake-up and first drive period, 10 pF per side
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The run starts from zero (uic) and ramps the supplies with power_down high.
vsupply  supply   0      pwl(0 0 1u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* wake at 2 us, drive falls at 22 us and rises at 72 us
* The clock source ramps in 10 ns, which the kit buffer turns into 1.4 ns
* rising and 2.2 ns falling edges at the pin. Each corner of the source is a
* breakpoint after which ngspice restarts from a tenth of its step, and a
* 2 ns ramp cost about a tenth more Newton iterations.
vclk     clk_src  0      pulse(0 {vdd} 0 10n 10n 240n 500n)
vpd      pd_src   0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
vhiz     hiz_src  0      0
* drive_delay moves both drive edges within a clock period for the offset runs.
.param drive_delay = 0
.param drive_shift = {drive_delay}
vdrive   drv_src  0      pwl(0 {vdd} {22u + drive_shift} {vdd} {22.002u + drive_shift} 0
+                            {72u + drive_shift} 0 {72.002u + drive_shift} {vdd})

xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2
* level 10 unless a run sets level (0 to 3)
.param level = 2
vlevel1  lvl1_src 0      {vdd*floor(level/2)}
vlevel0  lvl0_src 0      {vdd*(level - 2*floor(level/2))}
xblevel1 lvl1_src 0 0 vlogic vlogic level_1     sky130_fd_sc_hd__buf_2
xblevel0 lvl0_src 0 0 vlogic vlogic level_0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro and electrodes
* ----------------------------------------------------------------------------
xdut     vdd 0 clk power_down hiz drive level_1 level_0 outp outn ready gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p

* ----------------------------------------------------------------------------
* Fundamental at 10 kHz
* ----------------------------------------------------------------------------
bsine    fsin     0      v=(v(outp)-v(outn))*sin(2*3.14159265358979*1e4*(time-22e-6))
bcosine  fcos     0      v=(v(outp)-v(outn))*cos(2*3.14159265358979*1e4*(time-22e-6))

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The edges set the time step. Its 20 ns bound keeps every step within what
* the flip-flops' weak keepers can hold a storage loop against, and costs
* under 1 % more Newton iterations than a 50 ns bound. Every flip-flop's and
* latch's clock, data, asynchronous input and output is saved for the state
* count.
.save v(outp) v(outn) v(xdut.vmid) i(vsupply) v(fsin) v(fcos) v(xdut.xcore.vcas)
+      v(ready) v(vlogic) v(power_down) v(hiz) v(drive) v(xdut.skip) v(vdd) v(clk)
+      v(xdut.reset_p) v(xdut.reset_n) v(xdut.run_p) v(xdut.run_n)
+      v(xdut.precharge) v(xdut.clock_enable) v(xdut.vref) v(xdut.phi1) v(xdut.phi2)
+      v(xdut.xcore.xside_p_node1) v(xdut.xcore.xside_p_node2)
+      v(xdut.xcore.xside_n_node1) v(xdut.xcore.xside_n_node2)
+      v(xdut.xcore.xside_p_plate_a) v(xdut.xcore.xside_p_plate_b)
+      v(xdut.xcore.xside_n_plate_a) v(xdut.xcore.xside_n_plate_b)
+      v(xdut.skip_shifted) v(xdut.reference_enable) v(xdut.xsequencer.gated_clock) v(xdut.xsequencer.enable)
+      v(xdut.xsequencer.released) v(xdut.xsequencer.released_d)
+      v(xdut.xsequencer.count_0) v(xdut.xsequencer.count_0_d)
+      v(xdut.xsequencer.count_1) v(xdut.xsequencer.count_1_d)
+      v(xdut.xsequencer.count_2) v(xdut.xsequencer.count_2_d)
+      v(xdut.xsequencer.hiz_meta) v(xdut.xsequencer.hiz_sync)
+      v(xdut.xsequencer.power_down_meta) v(xdut.xsequencer.power_down_sync)
+      v(xdut.xclock.ck1_b) v(xdut.xclock.ck2_b) v(xdut.xclock.skipping) v(xdut.xclock.skipping_shifted)
+      v(xdut.xclock.allow_p) v(xdut.xclock.allow_n) v(xdut.xclock.running_p) v(xdut.xclock.running_n)
+      v(xdut.xregulator.clock_p) v(xdut.xregulator.clock_n) v(xdut.xregulator.high_d)
+      v(xdut.xregulator.decision) v(xdut.xregulator.decision_shifted)
.tran 20n 122u uic

.control
set filetype=binary
run
rusage all
write drive.raw

* ----------------------------------------------------------------------------
* Settled levels, last 2 us of each high half-period
* ----------------------------------------------------------------------------
meas tran voh_n avg v(outn) from=70u to=72u
meas tran voh_p avg v(outp) from=120u to=122u
let voh_min_v = min(voh_n, voh_p)
let side_mismatch_pct = 200*abs(voh_p - voh_n)/(voh_p + voh_n)
meas tran peak_p max v(outp) from=22u to=122u
meas tran peak_n max v(outn) from=22u to=122u
let voh_max_v = max(peak_p, peak_n)

* ----------------------------------------------------------------------------
* Rising edges
* ----------------------------------------------------------------------------
* tau is the area between the settled level and the output over the
* half-period, divided by the settled level. A slow tail counts in full.
let deficit_n = voh_n - v(outn)
let deficit_p = voh_p - v(outp)
meas tran area_n integ deficit_n from=22u to=72u
meas tran area_p integ deficit_p from=72u to=122u
let tau_n_us = 1e6*area_n/voh_n
let tau_p_us = 1e6*area_p/voh_p
let t_over_tau = 100/max(tau_n_us, tau_p_us)
let level_n = 0.632*voh_n
let level_p = 0.632*voh_p
meas tran edge_n when v(outn)=$&level_n rise=1 td=22u
meas tran edge_p when v(outp)=$&level_p rise=1 td=72u
let crossing_n_us = (edge_n - 22e-6)*1e6
let crossing_p_us = (edge_p - 72e-6)*1e6

* ----------------------------------------------------------------------------
* Wake-up
* ----------------------------------------------------------------------------
let level_wake = 0.9*voh_p
meas tran wake_at when v(outp)=$&level_wake rise=1 td=2u
let wake_us = (wake_at - 2e-6)*1e6

* ----------------------------------------------------------------------------
* Supply and fundamental
* ----------------------------------------------------------------------------
meas tran supply_avg avg i(vsupply) from=22u to=122u
let supply_ua = -supply_avg*1e6
meas tran fsin_int integ v(fsin) from=22u to=122u
meas tran fcos_int integ v(fcos) from=22u to=122u
let fundamental_v = 2/100e-6*sqrt(fsin_int^2 + fcos_int^2)

* ----------------------------------------------------------------------------
* Vmid
* ----------------------------------------------------------------------------
meas tran vmid_min_v min v(xdut.vmid) from=22u to=122u
meas tran vmid_max_v max v(xdut.vmid) from=0 to=122u
meas tran vmid_top_n max v(xdut.vmid) from=62u to=72u
meas tran vmid_bottom_n min v(xdut.vmid) from=62u to=72u
meas tran vmid_top_p max v(xdut.vmid) from=112u to=122u
meas tran vmid_bottom_p min v(xdut.vmid) from=112u to=122u
let vmid_ripple_v = max(vmid_top_n - vmid_bottom_n, vmid_top_p - vmid_bottom_p)

* ----------------------------------------------------------------------------
* High-pump nodes, plates and cascode, from wake-up on
* ----------------------------------------------------------------------------
meas tran node1p_min min v(xdut.xcore.xside_p_node1) from=2u to=122u
meas tran node2p_min min v(xdut.xcore.xside_p_node2) from=2u to=122u
meas tran node1n_min min v(xdut.xcore.xside_n_node1) from=2u to=122u
meas tran node2n_min min v(xdut.xcore.xside_n_node2) from=2u to=122u
let node_min_v = min(min(node1p_min, node2p_min), min(node1n_min, node2n_min))
meas tran plateap_min min v(xdut.xcore.xside_p_plate_a) from=2u to=122u
meas tran platebp_min min v(xdut.xcore.xside_p_plate_b) from=2u to=122u
meas tran platean_min min v(xdut.xcore.xside_n_plate_a) from=2u to=122u
meas tran platebn_min min v(xdut.xcore.xside_n_plate_b) from=2u to=122u
let plate_min_v = min(min(plateap_min, platebp_min), min(platean_min, platebn_min))
let cascode_gap_p = v(outp) - v(xdut.xcore.vcas)
let cascode_gap_n = v(outn) - v(xdut.xcore.vcas)
let cascode_margin_v = 5 - max(vecmax(cascode_gap_p), vecmax(cascode_gap_n))

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* power_down and hiz are steady after 2 us, so every fall of ready after
* that is a false restart.
let ready_high = v(ready) gt 0.5*v(vlogic)
let points = length(ready_high)
let ready_before = ready_high[0, points - 2]
let ready_after = ready_high[1, points - 1]
let steady = time[1, points - 1] gt 2.5u
let ready_falls = mean((ready_before and not(ready_after))*steady)*(points - 1)

print voh_min_v voh_max_v side_mismatch_pct t_over_tau tau_n_us tau_p_us crossing_n_us crossing_p_us
print wake_us supply_ua fundamental_v vmid_min_v vmid_max_v vmid_ripple_v node_min_v plate_min_v cascode_margin_v ready_falls
.endc
.end
