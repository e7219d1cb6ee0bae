gaylift_pump idle bench
* ============================================================================
* idle.sp  -  power-down supply current, clk running and stopped
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Supplies, ramped with power_down high and hiz low
* ----------------------------------------------------------------------------
* The first macro sees clk and then, from 1.0 ms, a stopped clock. The second
* has its own supply and never sees a clock edge.
vsupply  supply   0      pwl(0 0 10u {vdd})
rsupply  supply   vdd    1
vsupply2 supply2  0      pwl(0 0 10u {vdd})
rsupply2 supply2  vdd2   1
vlogic   vlogic   0      pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* clk runs through the supply ramp and again from 0.79 to 1.0 ms, the window
* that is averaged. It is stopped in between only to shorten the run, because
* every flip-flop is held by power_down and the clock gate is closed.
vclk     clk_run  0      pulse(0 {vdd} 0 2n 2n 248n 500n 40)
vclk2    clk_src  clk_run pulse(0 {vdd} 0.79m 2n 2n 248n 500n 420)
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

.save v(vdd) v(xdut.vmid) i(vsupply) i(vsupply2) v(outp) v(outn) v(ready) v(xdut.reset_p)
.tran 1u 1.2m uic

.control
run
rusage all
meas tran supply_avg avg i(vsupply) from=0.8m to=1m
let supply_na = -supply_avg*1e9
meas tran early_avg avg i(vsupply) from=0.6m to=0.8m
let early_na = -early_avg*1e9
meas tran stopped_avg avg i(vsupply) from=1.1m to=1.2m
let stopped_na = -stopped_avg*1e9
meas tran quiet_avg avg i(vsupply2) from=0.8m to=1m
let clock_low_na = -quiet_avg*1e9
meas tran vmid_at find v(xdut.vmid) at=0.8m
meas tran vdd_at find v(vdd) at=0.8m
let vmid_minus_vdd_v = vmid_at - vdd_at
print supply_na early_na stopped_na clock_low_na vmid_minus_vdd_v
.endc
.end
