gaylift_pump modes bench
* ============================================================================
* modes.sp  -  power-on, wake, drive, hiz and power-down entries
* ============================================================================
.include ../cells/gaylift_pump.spice

* Supplies, ramped with power_down high
vsupply  supply   0      pwl(0 0 5u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 5u {vdd})

* Stimulus sources
* wake at 10 us, drive period 60 to 160 us, hiz at 140 us with outp high,
* 6 V held on outp from 150 us, power-down at 170 us, hiz low at 190 us,
* wake at 200 us and power-down at 245 us with outp high
vclk     clk_src  0      pulse(0 {vdd} 0 2n 2n 248n 500n)
vpd      pd_src   0      pwl(0 0 5u {vdd} 10u {vdd} 10.002u 0 170u 0 170.002u {vdd}
+                            200u {vdd} 200.002u 0 245u 0 245.002u {vdd})
vhiz     hiz_src  0      pwl(0 0 140u 0 140.002u {vdd} 190u {vdd} 190.002u 0)
vdrive   drv_src  0      pwl(0 0 5u {vdd} 60u {vdd} 60.002u 0 110u 0 110.002u {vdd})

* Input buffers
xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2

* Macro and electrodes
xdut     vdd 0 clk power_down hiz drive outp outn ready gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p

* Electrode source, 6 V through 10 kOhm from 150 to 188 us
vhold    hold     0      6
shold    hold     held   hold_on 0 holdswitch
rhold    held     outp   10k
vholdon  hold_on  0      pwl(0 0 150u 0 150.1u 1 188u 1 188.1u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.tran 5n 260u uic

.control
set filetype=binary
run
write modes.raw
meas tran outp_max max v(outp) from=0 to=260u
meas tran outn_max max v(outn) from=0 to=260u
meas tran vmid_max_v max v(xdut.vmid) from=0 to=260u
meas tran outp_hiz avg v(outp) from=160u to=170u
meas tran outp_off max v(outp) from=255u to=260u
.endc
.end
