gaylift_pump drive bench
* ============================================================================
* drive.sp  -  wake-up and first drive period, 10 pF per side
* ============================================================================
.include ../cells/gaylift_pump.spice

* Supplies
* The run starts from zero (uic), because the series top capacitors of the
* high pumps leave a node with no DC path, so the supplies ramp up first.
vsupply  supply   0      pwl(0 0 2u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 2u {vdd})

* Stimulus sources
vclk     clk_src  0      pulse(0 {vdd} 0 2n 2n 248n 500n)
vpd      pd_src   0      pwl(0 0 2u {vdd} 10u {vdd} 10.002u 0)
vhiz     hiz_src  0      0
vdrive   drv_src  0      pwl(0 0 2u {vdd} 60u {vdd} 60.002u 0 110u 0 110.002u {vdd})

* Input buffers
xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2

* Macro and electrodes
xdut     vdd 0 clk power_down hiz drive outp outn ready gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p

* Fundamental at 10 kHz
bsine    fsin     0      v=(v(outp)-v(outn))*sin(2*3.14159265358979*1e4*(time-60e-6))
bcosine  fcos     0      v=(v(outp)-v(outn))*cos(2*3.14159265358979*1e4*(time-60e-6))

.save v(outp) v(outn) v(xdut.vmid) i(vsupply) v(fsin) v(fcos) v(xdut.xcore.vcas)
+      v(xdut.xcore.xside_p.node1) v(xdut.xcore.xside_p.node2)
+      v(xdut.xcore.xside_n.node1) v(xdut.xcore.xside_n.node2)
.tran 5n 160u uic

.control
run

* Settled levels, last 2 us of each high half-period
meas tran voh_n avg v(outn) from=108u to=110u
meas tran voh_p avg v(outp) from=158u to=160u
let voh_min_v = min(voh_n, voh_p)
let side_mismatch_pct = 200*abs(voh_p - voh_n)/(voh_p + voh_n)
meas tran peak_p max v(outp) from=60u to=160u
meas tran peak_n max v(outn) from=60u to=160u
let voh_max_v = max(peak_p, peak_n)

* Rising edges
let level_n = 0.632*voh_n
let level_p = 0.632*voh_p
meas tran edge_n when v(outn)=$&level_n rise=1 td=60u
meas tran edge_p when v(outp)=$&level_p rise=1 td=110u
let tau_n_us = (edge_n - 60e-6)*1e6
let tau_p_us = (edge_p - 110e-6)*1e6
let t_over_tau = 100/max(tau_n_us, tau_p_us)

* Wake-up
let level_wake = 0.9*voh_p
meas tran wake_at when v(outp)=$&level_wake rise=1 td=10u
let wake_us = (wake_at - 10e-6)*1e6

* Supply and fundamental
meas tran supply_avg avg i(vsupply) from=60u to=160u
let supply_ua = -supply_avg*1e6
meas tran fsin_int integ v(fsin) from=60u to=160u
meas tran fcos_int integ v(fcos) from=60u to=160u
let fundamental_v = 2/100e-6*sqrt(fsin_int^2 + fcos_int^2)

* Vmid
meas tran vmid_min_v min v(xdut.vmid) from=60u to=160u
meas tran vmid_max_v max v(xdut.vmid) from=0 to=160u

* High-pump nodes and cascode, from wake-up on
meas tran node1p_min min v(xdut.xcore.xside_p.node1) from=10u to=160u
meas tran node2p_min min v(xdut.xcore.xside_p.node2) from=10u to=160u
meas tran node1n_min min v(xdut.xcore.xside_n.node1) from=10u to=160u
meas tran node2n_min min v(xdut.xcore.xside_n.node2) from=10u to=160u
let node_min_v = min(min(node1p_min, node2p_min), min(node1n_min, node2n_min))
let cascode_gap_p = v(outp) - v(xdut.xcore.vcas)
let cascode_gap_n = v(outn) - v(xdut.xcore.vcas)
let cascode_margin_v = 5 - max(vecmax(cascode_gap_p), vecmax(cascode_gap_n))

print voh_min_v voh_max_v side_mismatch_pct t_over_tau tau_n_us tau_p_us wake_us supply_ua fundamental_v node_min_v cascode_margin_v
.endc
.end
