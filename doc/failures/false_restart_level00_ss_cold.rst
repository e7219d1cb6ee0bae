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

Cause. Not found yet. The sequencer's inputs and enables were steady, so the
pattern matches the numerical flip of a flip-flop between clock edges seen
before (the notes on the kit flip-flop's state flip and on the loosened
truncation tolerance) rather than a path of the level input, which reaches
only the regulator's tap switches.

Fix. Open. The next step is to count each flip-flop's state changes away from
its clock in this run, and to rerun it with the step control of the drive
bench tightened, to tell a numerical flip from a circuit fault.
