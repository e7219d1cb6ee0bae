False restart at level 00 at ss_cold
====================================

Seen on the drive bench with level 00 at ss_cold (``signoff sim
signoff/gaylift_pump.toml drive --corner ss_cold --samples 0 --at level=0``):
with power_down, hiz and drive steady, ready fell at 131.8 us, in the middle
of outp's high half-period, reset_p rose and run_p fell, and ready rose again
at 135.5 us. drive.ready_falls read 1. Vmid sat at 2.39 V with skip high, and
clock_enable and precharge did not move. The rising edge that followed set
t_over_tau to 10.0 and the fundamental to 5.99 V. The same bench at level 00
at tt, and at level 11 at tt, ss_cold and ff_hot, read 0.

Cause. The run used ngspice's default charge tolerance, under which the
kit's flip-flops in the sequencer can change state within one long time step
(doc/failures/latch_flips_step_control.rst). The sequencer's inputs and
enables were steady, and the level input reaches only the regulator's tap
switches.

Fix. The same run with chgtol = 1e-16 (``signoff sim
signoff/gaylift_pump.toml drive --corner ss_cold --samples 0 --at level=0``)
had no fall of ready: outp settled at 5.35 V, the edge ratio was 27.0 and the
wake-up 12.8 us. Its state count still found one stray change, the
regulator's latch_shifted setting decision_shifted at 28.97 us with its gate
closed and its data low, 25 ns before the data rose; it cost no cycle and no
restart, and it stays in the open item on the step control.
