gaylift_pump idle bench
* ============================================================================
* idle.sp  -  power-down supply current, clk running and stopped
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Supplies, ramped with power_down high and hiz low
* ----------------------------------------------------------------------------
* The first macro sees clk and then, from 0.9 ms, a stopped clock. The second
* has its own supply and never sees a clock edge.
vsupply  supply   0      pwl(0 0 10u {vdd})
rsupply  supply   vdd    1
vsupply2 supply2  0      pwl(0 0 10u {vdd})
rsupply2 supply2  vdd2   1
vlogic   vlogic   0      pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* clk runs through the supply ramp and again from 0.79 to 0.9 ms, around the
* window that is averaged. It is stopped in between only to shorten the run,
* because every flip-flop is held by power_down and the clock gate is closed.
vclk     clk_run  0      pulse(0 {vdd} 0 10n 10n 240n 500n 40)
vclk2    clk_src  clk_run pulse(0 {vdd} 0.79m 10n 10n 240n 500n 220)
vpd      pd_src   0      pwl(0 0 10u {vdd})
vlow     low_src  0      0

xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xblow    low_src  0 0 vlogic vlogic low         sky130_fd_sc_hd__buf_2
vlevel1  lvl1_src 0      {vdd}
vlevel0  lvl0_src 0      0
xblevel1 lvl1_src 0 0 vlogic vlogic level_1     sky130_fd_sc_hd__buf_2
xblevel0 lvl0_src 0 0 vlogic vlogic level_0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macros and electrodes
* ----------------------------------------------------------------------------
xdut     vdd  0 clk power_down low low level_1 level_0 outp  outn  ready  gaylift_pump
xquiet   vdd2 0 low power_down low low level_1 level_0 outp2 outn2 ready2 gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p
cloadp2  outp2    0      10p
cloadn2  outn2    0      10p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Every flip-flop's and latch's clock, data, asynchronous input and output
* is saved for the state count.
.save v(vdd) v(xdut.vmid) i(vsupply) i(vsupply2) v(outp) v(outn) v(ready) v(xdut.reset_p)
+      v(low) v(power_down) v(vdd2) v(xdut.clock_enable) v(xdut.reference_enable) v(xdut.skip)
+      v(xdut.skip_shifted) v(xdut.xclock.allow_n) v(xdut.xclock.allow_p) v(xdut.xclock.ck1_b)
+      v(xdut.xclock.ck2_b) v(xdut.xclock.running_n) v(xdut.xclock.running_p) v(xdut.xclock.skipping)
+      v(xdut.xclock.skipping_shifted) v(xdut.xregulator.clock_n) v(xdut.xregulator.clock_p)
+      v(xdut.xregulator.decision) v(xdut.xregulator.decision_shifted) v(xdut.xregulator.high_d)
+      v(xdut.xsequencer.count_0) v(xdut.xsequencer.count_0_d) v(xdut.xsequencer.count_1)
+      v(xdut.xsequencer.count_1_d) v(xdut.xsequencer.count_2) v(xdut.xsequencer.count_2_d)
+      v(xdut.xsequencer.enable) v(xdut.xsequencer.gated_clock) v(xdut.xsequencer.hiz_meta)
+      v(xdut.xsequencer.hiz_sync) v(xdut.xsequencer.power_down_meta)
+      v(xdut.xsequencer.power_down_sync) v(xdut.xsequencer.released) v(xdut.xsequencer.released_d)
+      v(xquiet.clock_enable) v(xquiet.reference_enable) v(xquiet.skip) v(xquiet.skip_shifted)
+      v(xquiet.xclock.allow_n) v(xquiet.xclock.allow_p) v(xquiet.xclock.ck1_b) v(xquiet.xclock.ck2_b)
+      v(xquiet.xclock.running_n) v(xquiet.xclock.running_p) v(xquiet.xclock.skipping)
+      v(xquiet.xclock.skipping_shifted) v(xquiet.xregulator.clock_n) v(xquiet.xregulator.clock_p)
+      v(xquiet.xregulator.decision) v(xquiet.xregulator.decision_shifted) v(xquiet.xregulator.high_d)
+      v(xquiet.xsequencer.count_0) v(xquiet.xsequencer.count_0_d) v(xquiet.xsequencer.count_1)
+      v(xquiet.xsequencer.count_1_d) v(xquiet.xsequencer.count_2) v(xquiet.xsequencer.count_2_d)
+      v(xquiet.xsequencer.enable) v(xquiet.xsequencer.gated_clock) v(xquiet.xsequencer.hiz_meta)
+      v(xquiet.xsequencer.hiz_sync) v(xquiet.xsequencer.power_down_meta)
+      v(xquiet.xsequencer.power_down_sync) v(xquiet.xsequencer.released)
+      v(xquiet.xsequencer.released_d)
.tran 1u 0.95m uic

.control
set filetype=binary
run
rusage all
write idle.raw
meas tran supply_avg avg i(vsupply) from=0.8m to=0.9m
let supply_na = -supply_avg*1e9
meas tran early_avg avg i(vsupply) from=0.6m to=0.78m
let early_na = -early_avg*1e9
meas tran stopped_avg avg i(vsupply) from=0.91m to=0.95m
let stopped_na = -stopped_avg*1e9
meas tran quiet_avg avg i(vsupply2) from=0.8m to=0.9m
let clock_low_na = -quiet_avg*1e9
meas tran vmid_at find v(xdut.vmid) at=0.8m
meas tran vdd_at find v(vdd) at=0.8m
let vmid_minus_vdd_v = vmid_at - vdd_at
print supply_na early_na stopped_na clock_low_na vmid_minus_vdd_v
.endc
.end
