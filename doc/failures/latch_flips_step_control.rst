Latches flipped by the step control
===================================

Seen on the drive bench at tt once the sequencer was simulated with the kit's
dfrtp_1 and dfstp_1 from Magic's extraction of their layouts: the three count
flip-flops fell from 1.8 V to 0.7 V and below within one 0.3 ns time step at
18.0003, 89.5 and 103.0 us, each the first step after a rising edge of the
clock source, with their clock, data and reset steady. ready fell three
times, a side restarted, and the run read 11.4 for the edge ratio and
53.4 uA of supply current. The high-impedance bench at tt and 27 C, whose
time step may grow to 200 ns, showed the same fault deterministically: at
18.0 us one 5.8 ns step stepped over the sequencer's clock edge, and hiz_sync
fell to 0 with its data and reset high. The same run with Sparse in place of
KLU gave the same four changes at the same times.

Cause. The charge tolerance. ngspice's truncation check takes the larger of
a node's charge and chgtol (10 fC by default) as its reference, and every
gate and junction of a kit cell holds 0.5 to 3 fC. The step control is then
blind to the cells' own switching, and a step that a logic edge falls into can
end with a storage loop in the wrong state. The project's own flip-flops hide
this with 20 fF on each storage node; the kit's cells have no such margin.

Attempts. Each run is ``signoff sim`` with only the simulator options
changed, on the extracted core, with ``scripts/state_changes.py`` counting
output changes of every flip-flop and latch that no clock edge, data or
asynchronous input explains, and missing high-pump plate cycles.

.. list-table::
   :header-rows: 1

   * - options added to reltol=1e-3 klu
     - bench and corner
     - stray changes, missing cycles
     - Newton iterations
   * - method=trap (before)
     - drive, tt
     - 3 false restarts
     - 173,973
   * - method=trap xmu=0.3, which damps trapezoidal ringing
     - drive, tt
     - over 10 changes; outn not pumped (2.84 V)
     - 180,737
   * - method=gear
     - drive, tt
     - 1 change, 5 missing cycles
     - 358,351
   * - method=trap chgtol=1e-16
     - drive, tt
     - 0, 0
     - 277,006
   * - method=trap (before)
     - hiz, tt, 27 C
     - 4
     - 22,799
   * - method=trap chgtol=1e-15
     - hiz, tt, 27 C
     - 1
     - 31,235
   * - method=trap chgtol=1e-16
     - hiz, tt, 27 C
     - 0
     - 39,203

The tighter tolerance does not hold every latch either. With chgtol =
1e-16 the modes bench at tt counted one stray change: the master latch of
the clock driver's skip flip-flop (one of the project's own, 20 fF on each
storage node) set within one 3.3 ns step at 23.28 us with its clock high and
its data steady. The drive bench at level 00 at ss_cold counted one in the
regulator's latch_shifted, set at 28.97 us with its gate closed and its data
low. trtol = 10 on top of chgtol = 1e-16 gave back about a third of the
points but restarted a side at tt (outn settled at 4.12 V) and read an edge
ratio of 10.0 at ss_cold.

Cost. At chgtol = 1e-16 a drive run took 277,006 Newton iterations against
173,973, and each iteration of the netlist with the extracted flip-flops took
about 5 ms with eight runs side by side, so a drive run took 25 to 45 CPU
minutes. A CI run whose eight first drive runs were still running after 27
minutes would have needed about two hours for its 20 drive runs and four
modes runs, over CI's limit.

Mechanism. A drive run cut to 30 us at tt
(``signoff sim`` of a copy of the drive bench, every storage node of the
run-capture flip-flop saved) repeated the CI run's stray change at 14.78 us:
one accepted 3 ns step carried the clock driver's ck2_b from 1.8 V to 0 V,
and within that same step every node of the run-capture flip-flop, whose
clock, data and reset were steady, took its other state. The trapezoidal
step solves for the end of the step, and when its 2C/h (13 uS for 20 fF in
3 ns) is small against the loop's own drive (160 uA from a minimum inverter),
a storage loop has a second solution in its other state, which Newton's
iteration can land in while the rest of the circuit jumps. Cut at 15 us, the
run with that flip-flop on an ideal supply of its own showed no change, and
the run with 200 pF added on VDD lost that change but showed another, in a
skip flip-flop at 13.28 us, so a quieter supply does not remove the fault.

Fix. Every loop of the project's flip-flops now closes through a weak
keeper inverter, which cannot swing its loop's storage nodes across the
switching point within one step, so a step can no longer land the loop in
its other state. A first keeper of 0.42/4 um NMOS and 0.42/2 um hvt PMOS
(13 and 5 uA at tt) gave no stray change in the 30 us cut at tt, ss_cold
and ff_hot (42,287 Newton iterations at tt against 44,521 before), but a
regulator latch still flipped in a 23 ns step at tt, and again in the whole
run at ss_cold. The keeper is now 0.42/12 um NMOS and
0.42/4 um hvt PMOS (4.5 and 2.3 uA at tt), and the benches bound the step at
20 ns, within what it can hold against; the 30 us cut then counted no stray
change at the four corners. The regulator's two skip latches keep a minimum
keeper, because the comparator's decision can arrive as a latch closes and a
weak keeper left it resolving for 80 ns at ss_cold; their input is now
driven by a buffer instead of the comparator's weak output
(doc/failures/skip_latch_kickback.rst).

A clock source without breakpoints (a smooth tanh of a sine into the same
kit buffer) took 26,496 iterations for the same cut, but its steps crossed
whole clock edges, and it counted 19 stray changes, so the source's corners
stay breakpoints.

Decision. The whole-macro benches simulate the sequencer with the project's
flip-flops, with their weak keepers, at ngspice's default tolerance and a
20 ns step bound, and
every whole-macro bench counts stray changes and missing plate cycles, so
each run says whether its figures hold. The kit's extracted flip-flops stay
one make variable away (SEQUENCER_FLOPS=kit); their keepers are minimum
devices, and chgtol = 1e-16 is the setting that held them in the drive run
at tt and the high-impedance run, at a cost CI cannot carry (signoff/pending).
