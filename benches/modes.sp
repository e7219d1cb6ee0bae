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
*   40 us  drive rises, outp pumps
*   60 us  hiz rises with outp high
*   66 us  6 V held on outp through 10 kOhm until 99 us
*   72 us  power_down rises with hiz settled high, falls at 80 us, rises at 86 us
*  100 us  hiz falls in power-down
*  105 us  wake, outp pumps
*  125 us  hiz rises with outp high, power_down follows within the entry count
*  133 us  hiz falls in power-down
*  137 us  wake
*  150 us  power_down pulse of 1 us
*  165 us  drive falls, outn pumps
*  180 us  power-down entry with outn high
vclk     clk_src  0      pulse(0 {vdd} 0 2n 2n 248n 500n)
vpd      pd_src   0      pwl(0 {vdd} 10u {vdd} 10.002u 0
+                            72u 0 72.002u {vdd} 80u {vdd} 80.002u 0 86u 0 86.002u {vdd}
+                            105u {vdd} 105.002u 0 126.5u 0 126.502u {vdd}
+                            137u {vdd} 137.002u 0 150u 0 150.002u {vdd} 151u {vdd} 151.002u 0
+                            180u 0 180.002u {vdd})
vhiz     hiz_src  0      pwl(0 0 60u 0 60.002u {vdd} 100u {vdd} 100.002u 0
+                            125u 0 125.002u {vdd} 133u {vdd} 133.002u 0)
vdrive   drv_src  0      pwl(0 0 40u 0 40.002u {vdd} 165u {vdd} 165.002u 0)

xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2
vlevel1  lvl1_src 0      {vdd}
vlevel0  lvl0_src 0      0
xblevel1 lvl1_src 0 0 vlogic vlogic level_1     sky130_fd_sc_hd__buf_2
xblevel0 lvl0_src 0 0 vlogic vlogic level_0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro and electrodes
* ----------------------------------------------------------------------------
xdut     vdd 0 clk power_down hiz drive level_1 level_0 outp outn ready gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p

* Electrode source, 6 V through 10 kOhm from 66 to 99 us
vhold    hold     0      6
shold    hold     held   hold_on 0 holdswitch
rhold    held     outp   10k
vholdon  hold_on  0      pwl(0 0 66u 0 66.1u 1 99u 1 99.1u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The middle node of each series pair starts 1 V off its split, one side up
* and the other down.
.ic v(xdut.xcore.xside_p_middle)=1 v(xdut.xcore.xside_n_middle)=-1
.tran 50n 186u uic

.control
set filetype=binary
run
rusage all
write modes.raw

* ----------------------------------------------------------------------------
* Held electrode across the power_down edges with hiz settled high
* ----------------------------------------------------------------------------
meas tran held_min_v min v(outp) from=68u to=98u

* ----------------------------------------------------------------------------
* Vmid and outputs over the whole run
* ----------------------------------------------------------------------------
meas tran vmid_max_v max v(xdut.vmid) from=0 to=186u
meas tran vmid_restart_max_v max v(xdut.vmid) from=151u to=165u
meas tran outp_max max v(outp) from=0 to=186u
meas tran outn_max max v(outn) from=0 to=186u
let out_max_v = max(outp_max, outn_max)
let cascode_gap_p = v(outp) - v(xdut.xcore.vcas)
let cascode_gap_n = v(outn) - v(xdut.xcore.vcas)
let cascode_margin_v = 5 - max(vecmax(cascode_gap_p), vecmax(cascode_gap_n))

* ----------------------------------------------------------------------------
* Reference restart after the 1 us pulse
* ----------------------------------------------------------------------------
meas tran vref_before avg v(xdut.vref) from=145u to=150u
meas tran vref_after avg v(xdut.vref) from=160u to=165u
let vref_restart_pct = 100*abs(vref_after - vref_before)/vref_before

* ----------------------------------------------------------------------------
* Output reset after the hiz entry followed by power_down
* ----------------------------------------------------------------------------
meas tran release_level_v find v(outp) at=131u

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* A fall of ready counts as false when power_down and hiz have both been
* steady for the 6 us before it. The supply ramp and the first wake-up are
* left out, because the threshold is half of a supply that is still near 0 V.
let ready_high = v(ready) gt 0.5*v(vlogic)
let points = length(ready_high)
let ready_before = ready_high[0, points - 2]
let ready_after = ready_high[1, points - 1]
let t = time[1, points - 1]
let edge_a = (t lt 16u) or (t gt 60u and t lt 66u) or (t gt 72u and t lt 78u)
let edge_b = (t gt 80u and t lt 92u) or (t gt 100u and t lt 111u) or (t gt 125u and t lt 139u)
let edge_c = (t gt 137u and t lt 143u) or (t gt 150u and t lt 157u) or (t gt 180u and t lt 186u)
let near_edge = edge_a or edge_b or edge_c
let ready_falls = mean((ready_before and not(ready_after))*not(near_edge))*(points - 1)

print held_min_v vmid_max_v vmid_restart_max_v out_max_v cascode_margin_v vref_restart_pct release_level_v ready_falls
.endc
.end
