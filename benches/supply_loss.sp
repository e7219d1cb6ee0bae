gaylift_pump supply-loss bench
* ============================================================================
* supply_loss.sp  -  VDD lost with an output pumped high or held
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Case parameters
* ----------------------------------------------------------------------------
* Set again for each case by the control section below.
.param brownout   = 1
.param hiz_mode   = 0
.param held       = 0
.param t_fall     = 20u
.param t_clock    = 30u

.param t_gone     = {t_fall + 10u}
.param t_trip     = {t_fall + 10u*(vdd - 1.5)/vdd}
.param pd_active  = {vdd*hiz_mode}
.param pd_tripped = {1.5*max(brownout, hiz_mode)}
.param r_hold     = {held > 0 ? 10k : 1e15}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDD falls from its level to 0 in 10 us, and the input buffers' supply with
* it, as on a board that loses its one supply.
vsupply  supply   0      dc 0 pwl(0 0 2u {vdd} {t_fall} {vdd} {t_gone} 0)
rsupply  supply   vdd    1
vlogic   vlogic   0      dc 0 pwl(0 0 2u {vdd} {t_fall} {vdd} {t_gone} 0)

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Pumping cases wake at 2 us with drive high. The held cases stay in
* power-down and enter high-impedance mode at 2.5 us instead. The clock stops
* at t_clock, so nothing forces small steps once VDD is gone.
vclk     clk_src  0      dc 0 pulse(0 {vdd} 0 10n 10n 240n 500n {t_clock/500n})
vpd      pd_src   0      dc 0 pwl(0 {vdd} 2u {vdd} 2.002u {pd_active} {t_trip} {pd_active}
+                            {t_trip + 2n} {pd_tripped} {t_gone} 0)
vhiz     hiz_src  0      dc 0 pwl(0 0 2.5u 0 2.502u {vdd*hiz_mode} {t_fall} {vdd*hiz_mode} {t_gone} 0)
vdrive   drv_src  0      dc 0 pwl(0 {vdd} {t_fall} {vdd} {t_gone} 0)

xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2

* level 10, held from the logic supply
vlevel0  lvl0_src 0      0
xblevel1 vlogic   0 0 vlogic vlogic level_1     sky130_fd_sc_hd__buf_2
xblevel0 lvl0_src 0 0 vlogic vlogic level_0     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Macro and electrodes
* ----------------------------------------------------------------------------
xdut     vdd 0 clk power_down hiz drive level_1 level_0 outp outn ready gaylift_pump
cloadp   outp     0      10p
cloadn   outn     0      10p

* Electrode source on outp from 2 us before VDD starts to fall, and in the
* settled state
vhold    hold     0      dc {held} pwl(0 0 {t_fall - 2u} 0 {t_fall - 1u} {held})
rhold    hold     outp   {r_hold}

* ----------------------------------------------------------------------------
* Step bound
* ----------------------------------------------------------------------------
* The breakpoints of this source hold the step to 50 ns while VDD is up, as
* the 50 ns bound does in the drive bench. Once VDD is gone the step grows to
* 0.5 ms, and the run goes on for 0.5 s, over the 10 ms in which Vmid drains.
* Larger steps let trapezoidal integration throw an empty output to 9 V: at
* 5 ms an output emptied by the discharge switches rang up to 12 V at ff_hot.
vstep    step     0      dc 0 pulse(0 1m 0 50n 50n 0 100n {t_gone/100n})
rstep    step     0      1k

.tran 50n 0.5 0 0.5m uic

.control
set filetype=binary

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
*   detected    power_down raised as VDD passes 1.5 V
*   undetected  power_down never raised
*   held_6v     high-impedance power-down, 6 V through 10 kOhm on outp
*   held_5v     the same with 5 V
let brownouts = 0*vector(4)
let hiz_modes = 0*vector(4)
let helds     = 0*vector(4)
let falls     = 0*vector(4)
let clocks    = 0*vector(4)
let brownouts[0] = 1
let hiz_modes[2] = 1
let hiz_modes[3] = 1
let helds[2]     = 6
let helds[3]     = 5
let falls[0]     = 20e-6
let falls[1]     = 20e-6
let falls[2]     = 11e-6
let falls[3]     = 11e-6
let clocks[0]    = 30e-6
let clocks[1]    = 30e-6
let clocks[2]    = 10e-6
let clocks[3]    = 10e-6

let index = 0
foreach case detected undetected held_6v held_5v
  let value = brownouts[index]
  alterparam brownout = $&value
  let value = hiz_modes[index]
  alterparam hiz_mode = $&value
  let value = helds[index]
  alterparam held = $&value
  let value = falls[index]
  alterparam t_fall = $&value
  let value = clocks[index]
  alterparam t_clock = $&value
  reset
  run
  rusage all
  write {$case}.raw

* Output level before the fall, highest output once VDD is gone, and the
* cascode margin over the run
  let fall = falls[index]
  let gone = fall + 10e-6
  let level_v = vecmax(v(outp)*(time le fall))
  let after = time ge gone
  let out_gone_v = max(vecmax(v(outp)*after), vecmax(v(outn)*after))
  let gap_p = v(outp) - v(xdut.xcore.vcas)
  let gap_n = v(outn) - v(xdut.xcore.vcas)
  let cascode_margin_v = 5 - max(vecmax(gap_p), vecmax(gap_n))
  echo "{$case}_level_v = $&level_v"
  echo "{$case}_out_gone_v = $&out_gone_v"
  echo "{$case}_cascode_margin_v = $&cascode_margin_v"

* Settled state: a DC operating point with VDD at 0 and only the electrode
* source up. Its vcas agrees within 1 mV with the end of a 100 s run at tt.
* Were it to fall back on ngspice's transient operating point, vcas would
* stay near 0 V and the settled figures would err high, never low.
  op
  write {$case}_settled.raw
  let settled_outp_v = v(outp)
  let settled_vcas_v = v(xdut.xcore.vcas)
  let settled_vmid_v = v(xdut.vmid)
  echo "{$case}_settled_outp_v = $&settled_outp_v"
  echo "{$case}_settled_vcas_v = $&settled_vcas_v"
  echo "{$case}_settled_vmid_v = $&settled_vmid_v"

  let index = index + 1
  destroy all
end
.endc
.end
