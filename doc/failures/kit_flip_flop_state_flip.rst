Kit flip-flop changing state between clock edges
================================================

Seen on the clockdrv bench at tt: a side restarted during its phase b began
with phase a, because the run-capture flip-flop (sky130_fd_sc_hd__dfrtp_1) set
its output about 25 ns before its clock edge, with clock, data and reset all
steady. A flip-flop of the same kind alone, clocked the same way, held its
state.

Cause. The kit's cell netlists carry no junction areas, so a storage node of
the flip-flop holds about 2 fC, less than ngspice's default charge tolerance of
10 fC. The time-step control then ignores those nodes, and a step of a few
nanoseconds during the plate edges landed the master latch in its other state.
A first replacement with 1 fF on each storage node failed the same way.

Fix. The clock driver and the regulator use their own flip-flops, built of
kit transistors with 20 fF of wire load on every storage node, which keeps the
node charge above the tolerance. Every restart now begins with phase b at all
four corners.

The sequencer's synthesised netlist met the same fault in the whole macro
(false restarts and a stuck count). Its dfrtp_1 and dfstp_1 can be simulated
from Magic's extraction of their layouts (make SEQUENCER_FLOPS=kit), which
held only with a tighter charge tolerance than CI can afford, so the
whole-macro benches simulate them with these netlists
(doc/failures/latch_flips_step_control.rst).
