Sequencer count stuck at transistor level
=========================================

Seen on the sequencer_idle bench at ff_hot with the time step capped at 50 ns:
after hiz rose in power-down, count_0 rose for about a nanosecond at each edge
and fell back, so the count never left 0 and the outputs were never released.
With chgtol = 1e-16 and the same cap it advanced by two a cycle instead.

Cause. The kit's cell netlists carry no junction areas, so the flip-flops'
internal nodes hold less charge than the default chgtol, and the step control
takes steps of a nanosecond or more across a clock edge. Within such a step
the new Q of count_0 passes through its one-gate feedback (a211oi) and the
still open master, which a real flip-flop holds against. A 2 fF wire load on
every net and a stronger clock gate (a21boi_2) did not help. The same netlist
counted correctly with the step capped at 0.05, 0.2 (default chgtol), 0.5 and
1 ns (chgtol = 1e-16), so the logic is sound and the step is at fault.

Fix. In the whole macro no step control was enough. Over the first 25 us of
the drive bench at tt, ready rose 2.5 cycles early with the default
tolerances, 3 cycles late with vntol and abstol raised, and never with
method = trap or with a clock buffer (clkbuf_4) after the gate. Timing marks
placed through each rising clock edge by extra breakpoints did not change it.
trtol = 3 gave the right count at the start of the run, but the whole drive
bench at tt then still showed four false restarts between 21 and 49 us, the
modes bench seven, and at ff_hot ready never rose. The sequencer's flip-flops
are therefore simulated with the project's own flip-flop netlists
(cells/flip_flop.spice, the same ones the clock driver and regulator use),
which scripts/netlist_to_spice.py puts in place of dfrtp_1 and dfstp_1. With
them, at the default tolerances, ready rose at 14.0 us at all four corners in
25 us runs of the drive bench. The sequencer's own idle bench keeps its
chgtol = 1e-16 and 1 ns step.
