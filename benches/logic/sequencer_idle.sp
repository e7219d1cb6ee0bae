sequencer power-down current with clk running
* ============================================================================
* sequencer_idle.sp  -  sequencer supply current in power-down
* ============================================================================
.include ../../cells/gaylift_pump.spice

* Supplies, ramped with power_down high and hiz low
vsupply  supply   0      pwl(0 0 2u {vdd})
rsupply  supply   vdd    1
vlogic   vlogic   0      pwl(0 0 2u {vdd})

* Stimulus sources: hiz rises at 10.1 us, so the entry count runs in power-down
vclk     clk_src  0      pulse(0 {vdd} 0 2n 2n 248n 500n)
vpd      pd_src   0      pwl(0 0 2u {vdd})
vhiz     hiz_src  0      pwl(0 0 10.1u 0 10.102u {vdd})
vdrive   drv_src  0      0

* Input buffers
xbclk    clk_src  0 0 vlogic vlogic clk         sky130_fd_sc_hd__buf_2
xbpd     pd_src   0 0 vlogic vlogic power_down  sky130_fd_sc_hd__buf_2
xbhiz    hiz_src  0 0 vlogic vlogic hiz         sky130_fd_sc_hd__buf_2
xbdrive  drv_src  0 0 vlogic vlogic drive       sky130_fd_sc_hd__buf_2

* Sequencer, wire loads on its outputs
xseq     vdd 0 clk power_down hiz drive clock_enable reference_enable precharge
+        run_p run_n reset_p reset_n ready sequencer
cwire_ce   clock_enable      0  5f
cwire_re   reference_enable  0  5f
cwire_pre  precharge         0  5f
cwire_rp   run_p             0  5f
cwire_rn   run_n             0  5f
cwire_sp   reset_p           0  5f
cwire_sn   reset_n           0  5f
cwire_rdy  ready             0  5f

* The flip-flops' internal nodes hold less charge than the default chgtol,
* and a longer step lets data race through a flip-flop at an edge.
.option chgtol=1e-16
.save i(vsupply) v(reset_p) v(reset_n) v(xseq.gated_clock)
.tran 5n 24u 0 1n

.control
run
rusage all

* Power-down, hiz low
meas tran idle_avg avg i(vsupply) from=4u to=10u
meas tran idle_clock_max max v(xseq.gated_clock) from=4u to=10u
meas tran reset_before min v(reset_p) from=4u to=10u

* Power-down, released after the entry count
meas tran released_avg avg i(vsupply) from=16u to=24u
meas tran released_clock_max max v(xseq.gated_clock) from=16u to=24u
meas tran reset_after max v(reset_p) from=16u to=24u
meas tran release_at when v(reset_p)=0.9 fall=1 from=10u

* A failed measure prints nothing
if (idle_avg ne 0) & (released_avg ne 0)
  let idle_na           = -idle_avg*1e9
  let released_na       = -released_avg*1e9
  let gated_clock_max_v = max(idle_clock_max, released_clock_max)
  let reset_before_v    = reset_before
  let reset_after_v     = reset_after
  print idle_na released_na gated_clock_max_v reset_before_v reset_after_v
end
if (release_at gt 10u)
  let release_cycles = (release_at - 10.1u)/500n
  print release_cycles
end
.endc
.end
