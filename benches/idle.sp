gaylift_pump idle bench
* ============================================================================
* idle.sp  -  power-down supply current with clk running
* ============================================================================
.include ../cells/gaylift_pump.spice

* Supplies, ramped with power_down high
vsupply  supply   0      pwl(0 0 10u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 10u {vdd})

* Stimulus sources
vclk     clk_src  0      pulse(0 {vdd} 0 2n 2n 248n 500n)
vpd      pd_src   0      pwl(0 0 10u {vdd})
vhiz     hiz_src  0      0
vdrive   drv_src  0      0

* Input buffers
xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2

* Macro and electrodes
xdut     vdd 0 clk power_down hiz drive outp outn ready gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p

.save v(vdd) v(xdut.vmid) i(vsupply) v(outp) v(outn)
.tran 10n 1m uic

.control
run
meas tran supply_avg avg i(vsupply) from=0.8m to=1m
let supply_na = -supply_avg*1e9
meas tran early_avg avg i(vsupply) from=0.6m to=0.8m
let early_na = -early_avg*1e9
meas tran vmid_at find v(xdut.vmid) at=0.8m
meas tran vdd_at find v(vdd) at=0.8m
let vmid_minus_vdd_v = vmid_at - vdd_at
meas tran outp_max max v(outp) from=0.8m to=1m
print supply_na early_na vmid_minus_vdd_v
.endc
.end
