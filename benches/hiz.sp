gaylift_pump high-impedance bench
* ============================================================================
* hiz.sp  -  output leakage in power-down, 6 V held
* ============================================================================
.include ../cells/gaylift_pump.spice

* Supplies, ramped with power_down high and hiz low
vsupply  supply   0      pwl(0 0 10u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 10u {vdd})

* Stimulus sources
vclk     clk_src  0      pulse(0 {vdd} 0 10n 10n 240n 500n)
vpd      pd_src   0      pwl(0 0 10u {vdd})
* hiz rises at 12 us, and the entry count releases the outputs before the
* electrode sources rise at 20 us.
vhiz     hiz_src  0      pwl(0 0 12u 0 12.002u {vdd})
vdrive   drv_src  0      0

* Input buffers
xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2
vlevel1  lvl1_src 0      {vdd}
vlevel0  lvl0_src 0      0
xblevel1 lvl1_src 0 0 vlogic vlogic level_1     sky130_fd_sc_hd__buf_2
xblevel0 lvl0_src 0 0 vlogic vlogic level_0     sky130_fd_sc_hd__buf_2

* Macro, electrodes held at 6 V from 20 us
xdut     vdd 0 clk power_down hiz drive level_1 level_0 outp outn ready gaylift_pump
vholdp   holdp    0      pwl(0 0 20u 0 22u 6)
vholdn   holdn    0      pwl(0 0 20u 0 22u 6)
rholdp   holdp    outp   1k
rholdn   holdn    outn   1k

* Every flip-flop's and latch's clock, data, asynchronous input and output
* is saved for the state count.
.save v(outp) v(outn) i(vholdp) i(vholdn)
+      v(hiz) v(power_down) v(vdd) v(xdut.clock_enable) v(xdut.reference_enable) v(xdut.skip)
+      v(xdut.skip_shifted) v(xdut.xclock.allow_n) v(xdut.xclock.allow_p) v(xdut.xclock.ck1_b)
+      v(xdut.xclock.ck2_b) v(xdut.xclock.running_n) v(xdut.xclock.running_p) v(xdut.xclock.skipping)
+      v(xdut.xclock.skipping_shifted) v(xdut.xregulator.clock_n) v(xdut.xregulator.clock_p)
+      v(xdut.xregulator.decision) v(xdut.xregulator.decision_shifted) v(xdut.xregulator.high_d)
+      v(xdut.xsequencer.count_0) v(xdut.xsequencer.count_0_d) v(xdut.xsequencer.count_1)
+      v(xdut.xsequencer.count_1_d) v(xdut.xsequencer.count_2) v(xdut.xsequencer.count_2_d)
+      v(xdut.xsequencer.enable) v(xdut.xsequencer.gated_clock) v(xdut.xsequencer.hiz_meta)
+      v(xdut.xsequencer.hiz_sync) v(xdut.xsequencer.power_down_meta)
+      v(xdut.xsequencer.power_down_sync) v(xdut.xsequencer.released) v(xdut.xsequencer.released_d)
.tran 200n 80u uic

.control
set filetype=binary
run
rusage all
write hiz.raw
meas tran leak_p avg i(vholdp) from=60u to=80u
meas tran leak_n avg i(vholdn) from=60u to=80u
let leak_p_na = -leak_p*1e9
let leak_n_na = -leak_n*1e9
let leak_na = max(abs(leak_p_na), abs(leak_n_na))
print leak_p_na leak_n_na leak_na
.endc
.end
