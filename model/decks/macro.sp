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
vclk     clk_src  0      pulse(0 {vdd} 0 2n 2n 248n 500n)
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
.save v(outp) v(xdut.vmid)
.tran 50n 44u uic

.control
run
rusage all

* settled level as on the drive bench, last 2 us, and the 2 us before for drift
meas tran out_v        avg v(outp)      from=42u to=44u
meas tran out_early_v  avg v(outp)      from=38u to=40u
meas tran vmid_top_v   max v(xdut.vmid) from=34u to=44u
meas tran vmid_bottom_v min v(xdut.vmid) from=34u to=44u
let out_drift_mv = 1e3*(out_v - out_early_v)
print out_v out_drift_mv vmid_top_v vmid_bottom_v
.endc
.end
