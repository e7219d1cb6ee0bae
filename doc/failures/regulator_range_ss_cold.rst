Regulator output range at ss_cold
=================================

Seen on the midloop bench at ss_cold: Vmid reached only 2.89 V with a 5 uA
load, and vdrive stopped at 1.30 V with VDD at 1.62 V.

Cause. The five-transistor error amplifier cannot pull its output below about
its input level less one Vgs, so the driver of the pass device could not take
the pass gate low enough for a full vdrive.

Fix. Not in the circuit yet. A pass-gate driver that pulls the gate near
ground was tried (see the regulator rework note).
