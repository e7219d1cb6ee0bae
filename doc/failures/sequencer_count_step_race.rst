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

Fix. The sequencer's own bench sets chgtol = 1e-16 and caps the step at 1 ns.
The macro benches use the configuration's step settings, which are not changed
here; any bench whose sequencer must count needs the same care.
