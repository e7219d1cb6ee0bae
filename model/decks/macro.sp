model: whole macro woken with one side pumping until it settles
* ============================================================================
* macro.sp  -  short whole-macro run for the settled output
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The run starts from zero (uic) and ramps the supplies with power_down high.
vsupply  supply   0      pwl(0 0 2u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 2u {vdd})

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Wake at 4 us with drive held high, so outp pumps for the rest of the run.
vclk     clk_src  0      pulse(0 {vdd} 0 10n 10n 240n 500n)
vpd      pd_src   0      pwl(0 {vdd} 4u {vdd} 4.002u 0)
vhiz     hiz_src  0      0
vdrive   drv_src  0      pwl(0 0 2u {vdd})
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
* Run and figures
* ----------------------------------------------------------------------------
* Every flip-flop's and latch's clock, data, asynchronous input and output,
* and the high pump's plates, are saved for the state count.
.save v(outp) v(xdut.vmid) v(vdd) v(clk) v(ready) v(power_down) v(hiz) v(drive)
+      v(xdut.reset_p) v(xdut.reset_n) v(xdut.run_p) v(xdut.run_n) v(xdut.precharge)
+      v(xdut.xcore.xside_p_plate_a) v(xdut.xcore.xside_p_plate_b)
+      v(xdut.skip) v(xdut.skip_shifted) v(xdut.clock_enable) v(xdut.reference_enable)
+      v(xdut.xsequencer.gated_clock) v(xdut.xsequencer.enable)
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
* time step bound as in the drive bench
.tran 20n 44u uic

.control
set filetype=binary
run
rusage all
write macro.raw

* settled level as on the drive bench, last 2 us, and the 2 us before for drift
meas tran out_v        avg v(outp)      from=42u to=44u
meas tran out_early_v  avg v(outp)      from=38u to=40u
meas tran vmid_top_v   max v(xdut.vmid) from=34u to=44u
meas tran vmid_bottom_v min v(xdut.vmid) from=34u to=44u
let out_drift_mv = 1e3*(out_v - out_early_v)
print out_v out_drift_mv vmid_top_v vmid_bottom_v
.endc
.end
