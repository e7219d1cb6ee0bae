gaylift_pump modes bench
* ============================================================================
* modes.sp  -  power-on, wake, drive, hiz and power-down entries
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Supplies, ramped with power_down high and hiz low
* ----------------------------------------------------------------------------
vsupply  supply   0      pwl(0 0 5u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 5u {vdd})

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
*   10 us  wake, outn pumps
*   50 us  drive rises, outp pumps
*   75 us  hiz rises with outp high
*   82 us  6 V held on outp through 10 kOhm until 118 us
*   90 us  power_down rises with hiz settled high, falls at 100 us, rises at 105 us
*  120 us  hiz falls in power-down
*  130 us  wake, outp pumps
*  160 us  hiz rises with outp high, power_down follows within the entry count
*  170 us  hiz falls in power-down
*  175 us  wake
*  195 us  power_down pulse of 1 us
*  215 us  drive falls, outn pumps
*  235 us  power-down entry with outn high
vclk     clk_src  0      pulse(0 {vdd} 0 2n 2n 248n 500n)
vpd      pd_src   0      pwl(0 {vdd} 10u {vdd} 10.002u 0
+                            90u 0 90.002u {vdd} 100u {vdd} 100.002u 0 105u 0 105.002u {vdd}
+                            130u {vdd} 130.002u 0 161.5u 0 161.502u {vdd}
+                            175u {vdd} 175.002u 0 195u 0 195.002u {vdd} 196u {vdd} 196.002u 0
+                            235u 0 235.002u {vdd})
vhiz     hiz_src  0      pwl(0 0 75u 0 75.002u {vdd} 120u {vdd} 120.002u 0
+                            160u 0 160.002u {vdd} 170u {vdd} 170.002u 0)
vdrive   drv_src  0      pwl(0 0 50u 0 50.002u {vdd} 215u {vdd} 215.002u 0)

xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro and electrodes
* ----------------------------------------------------------------------------
xdut     vdd 0 clk power_down hiz drive outp outn ready gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p

* Electrode source, 6 V through 10 kOhm from 82 to 118 us
vhold    hold     0      6
shold    hold     held   hold_on 0 holdswitch
rhold    held     outp   10k
vholdon  hold_on  0      pwl(0 0 82u 0 82.1u 1 118u 1 118.1u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The middle node of each series pair starts 1 V off its split, one side up
* and the other down.
.ic v(xdut.xcore.xside_p.middle)=1 v(xdut.xcore.xside_n.middle)=-1
.option chgtol=1e-16
.tran 50n 245u uic

.control
set filetype=binary
run
rusage all
write modes.raw

* ----------------------------------------------------------------------------
* Held electrode across the power_down edges with hiz settled high
* ----------------------------------------------------------------------------
meas tran held_min_v min v(outp) from=84u to=117u

* ----------------------------------------------------------------------------
* Vmid and outputs over the whole run
* ----------------------------------------------------------------------------
meas tran vmid_max_v max v(xdut.vmid) from=0 to=245u
meas tran vmid_restart_max_v max v(xdut.vmid) from=196u to=215u
meas tran outp_max max v(outp) from=0 to=245u
meas tran outn_max max v(outn) from=0 to=245u
let out_max_v = max(outp_max, outn_max)
let cascode_gap_p = v(outp) - v(xdut.xcore.vcas)
let cascode_gap_n = v(outn) - v(xdut.xcore.vcas)
let cascode_margin_v = 5 - max(vecmax(cascode_gap_p), vecmax(cascode_gap_n))

* ----------------------------------------------------------------------------
* Reference restart after the 1 us pulse
* ----------------------------------------------------------------------------
meas tran vref_before avg v(xdut.vref) from=190u to=195u
meas tran vref_after avg v(xdut.vref) from=210u to=215u
let vref_restart_pct = 100*abs(vref_after - vref_before)/vref_before

* ----------------------------------------------------------------------------
* Output reset after the hiz entry followed by power_down
* ----------------------------------------------------------------------------
meas tran release_level_v find v(outp) at=166u

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* A fall of ready counts as false when power_down and hiz have both been
* steady for the 6 us before it.
let ready_high = v(ready) gt {vdd/2}
let points = length(ready_high)
let ready_before = ready_high[0, points - 2]
let ready_after = ready_high[1, points - 1]
let t = time[1, points - 1]
let edge_a = (t gt 10u and t lt 16u) or (t gt 75u and t lt 81u) or (t gt 90u and t lt 96u)
let edge_b = (t gt 100u and t lt 111u) or (t gt 120u and t lt 126u) or (t gt 130u and t lt 136u)
let edge_c = (t gt 160u and t lt 167.5u) or (t gt 170u and t lt 181u) or (t gt 195u and t lt 202u)
let near_edge = edge_a or edge_b or edge_c or (t gt 235u and t lt 241u)
let ready_falls = mean((ready_before and not(ready_after))*not(near_edge))*(points - 1)

print held_min_v vmid_max_v vmid_restart_max_v out_max_v cascode_margin_v vref_restart_pct release_level_v ready_falls
.endc
.end
