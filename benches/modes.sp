gaylift_pump modes bench
* ============================================================================
* modes.sp  -  power-on, wake, drive, hiz and power-down entries
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Supplies, ramped with power_down high and hiz low
* ----------------------------------------------------------------------------
vsupply  supply   0      pwl(0 0 2u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 2u {vdd})

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
*    3 us  wake, outn pumps
*   23 us  drive rises, outp pumps
*   38 us  hiz rises with outp high
*   42 us  6 V held on outp through 10 kOhm until 62 us
*   46 us  power_down rises with hiz settled high, falls at 50 us, rises at 54 us
*   63 us  hiz falls in power-down
*   65 us  wake, outp pumps
*   80 us  hiz rises with outp high, power_down follows within the entry count
*   86 us  hiz falls in power-down
*   88 us  wake
*   98 us  power_down pulse of 1 us
*  110 us  drive falls, outn pumps
*  122 us  power-down entry with outn high
* 10 ns source ramps, as in the drive bench
vclk     clk_src  0      pulse(0 {vdd} 0 10n 10n 240n 500n)
vpd      pd_src   0      pwl(0 {vdd} 3u {vdd} 3.002u 0
+                            46u 0 46.002u {vdd} 50u {vdd} 50.002u 0 54u 0 54.002u {vdd}
+                            65u {vdd} 65.002u 0 81.5u 0 81.502u {vdd}
+                            88u {vdd} 88.002u 0 98u 0 98.002u {vdd} 99u {vdd} 99.002u 0
+                            122u 0 122.002u {vdd})
vhiz     hiz_src  0      pwl(0 0 38u 0 38.002u {vdd} 63u {vdd} 63.002u 0
+                            80u 0 80.002u {vdd} 86u {vdd} 86.002u 0)
vdrive   drv_src  0      pwl(0 0 23u 0 23.002u {vdd} 110u {vdd} 110.002u 0)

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

* Electrode source, 6 V through 10 kOhm from 42 to 62 us
vhold    hold     0      6
shold    hold     held   hold_on 0 holdswitch
rhold    held     outp   10k
vholdon  hold_on  0      pwl(0 0 42u 0 42.1u 1 62u 1 62.1u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The middle node of each series pair starts 1 V off its split, one side up
* and the other down.
.ic v(xdut.xcore.xside_p_middle)=1 v(xdut.xcore.xside_n_middle)=-1
* time step bound as in the drive bench
.tran 20n 126u uic

.control
set filetype=binary
run
rusage all
write modes.raw

* ----------------------------------------------------------------------------
* Held electrode across the power_down edges with hiz settled high
* ----------------------------------------------------------------------------
meas tran held_min_v min v(outp) from=44u to=61u

* ----------------------------------------------------------------------------
* Vmid and outputs over the whole run
* ----------------------------------------------------------------------------
meas tran vmid_max_v max v(xdut.vmid) from=0 to=126u
meas tran vmid_restart_max_v max v(xdut.vmid) from=99u to=110u
meas tran outp_max max v(outp) from=0 to=126u
meas tran outn_max max v(outn) from=0 to=126u
let out_max_v = max(outp_max, outn_max)
let cascode_gap_p = v(outp) - v(xdut.xcore.vcas)
let cascode_gap_n = v(outn) - v(xdut.xcore.vcas)
let cascode_margin_v = 5 - max(vecmax(cascode_gap_p), vecmax(cascode_gap_n))

* ----------------------------------------------------------------------------
* Reference restart after the 1 us pulse
* ----------------------------------------------------------------------------
meas tran vref_before avg v(xdut.vref) from=94u to=98u
meas tran vref_after avg v(xdut.vref) from=105u to=109u
let vref_restart_pct = 100*abs(vref_after - vref_before)/vref_before

* ----------------------------------------------------------------------------
* Output reset after the hiz entry followed by power_down
* ----------------------------------------------------------------------------
meas tran release_level_v find v(outp) at=85.5u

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
let edge_a = (t lt 9u) or (t gt 38u and t lt 44u) or (t gt 46u and t lt 52u)
let edge_b = (t gt 50u and t lt 60u) or (t gt 63u and t lt 71u) or (t gt 80u and t lt 94u)
let edge_c = (t gt 88u and t lt 94u) or (t gt 98u and t lt 105u) or (t gt 122u and t lt 126u)
let near_edge = edge_a or edge_b or edge_c
let ready_falls = mean((ready_before and not(ready_after))*not(near_edge))*(points - 1)

print held_min_v vmid_max_v vmid_restart_max_v out_max_v cascode_margin_v vref_restart_pct release_level_v ready_falls
.endc
.end
