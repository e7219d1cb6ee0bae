Load-step windows of the midloop bench at the new corners
=========================================================

Seen in the CI run of commit 756e9a8: midloop.overshoot_pct read 33.4 % at
tt and 0 at ff_cold and ff_hot. At ss_cold the measure t_lift (vmid rising
through 2.9 V after the second wake-up) found no crossing, which voided the
run, and the printed figure was -148 %. The CI run of commit 0345bfe, before
the level input and the corners with capacitors low at ss_cold, read 0 to
1.38 %. The dip had fallen to 18 mV at tt and -2.7 mV at ss_cold.

1. Causes
---------

Three faults of the bench and one change of the circuit moved the figure. At
tt and ss_cold the skip pattern from the first cycle after the step is the
same as over the rest of the loaded span.

1. Lift at ss_cold. With capacitors low the mid pump lifts vmid more slowly.
   The first wake-up reached 2.9 V at 10.5 us, 8.5 us after power_down fell.
   The level before the step was the mean of the 4 us windows that end between
   12 and 17.9 us, whose samples start at 8.1 us, so it took in the end of the
   lift. It read 2.974 V against 3.008 V for the plain mean of 12 to 18 us,
   and the dip came out negative.
2. Second lift. Against the 35 uA load the lift after the 1 us power-down
   took 10.2 us at ss_cold with capacitors low (8.7 us with capacitors high),
   and the run ended 10 us after it.
3. Dip search. The dip was looked for over every window from the step to the
   end of the loaded span, so a trough of the skip beat 13 us after the step
   could be read as the dip (31.1 us in a run of the tree of commit 0345bfe).
4. Tap settling. With one compensation pair the tap took 0.392 of the
   divider top when the divider switched on, and relaxed to 0.399 over about
   30 us. The trip point therefore fell by about 0.8 % (24 mV of vmid)
   between the light-load span and the loaded span, and that drift made up
   most of the 40 mV dip at tt in that run. With the four
   pairs of the level input (33.6 pF on the string) the tap starts at 0.398
   and moves by 0.2 %, so the dip is now mostly the loop's own load
   regulation.

The ratio of tap_10 to the divider top at tt is given below (plain runs of
the generated decks, nominal sample).

.. list-table::
   :header-rows: 1

   * - Time
     - Commit 0345bfe
     - Commit 756e9a8
   * - 3 us (lift)
     - 0.3921
     - 0.3982
   * - 8 us
     - 0.3936
     - 0.3977
   * - 14.5 us (first light-load packet)
     - 0.3958
     - 0.3977
   * - 24 us
     - 0.3977
     - 0.3980
   * - 31.9 us
     - 0.3985
     - 0.3982

2. Fix
------

The bench was mended and the figure's definition kept. The step comes at
20 us, and the level before it is the mean of the windows that end between
17 and 19.9 us, which start after 13.1 us, 1.6 us after the slowest lift has
reached 3.0 V. The dip is looked for over the windows that end within 6 us of
the step, and the rebound from the dip to the end of the loaded span, as
before. The second power-down is at 34 us and the run ends at 48 us. The two
window changes make the figure stricter. The narrower dip search can only give
a smaller dip and a larger rebound, and at tt and the fast corners the old
level before the step was raised by the decay after the wake-up lift.

3. Results
----------

The figures before and after the fix are given below (``signoff sim
signoff/gaylift_pump.toml midloop --corner C --samples 0``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - overshoot_pct in CI, commit 756e9a8, %
     - overshoot_pct after, %
     - dip after, mV
     - rebound after, mV
     - vmid_ripple_v after, V
     - lift_us after
   * - tt
     - 33.4
     - 31.2
     - 20.5
     - 6.4
     - 0.110
     - 4.41
   * - ss_cold
     - no value
     - 11.3
     - 29.7
     - 3.3
     - 0.066
     - 10.20
   * - ff_cold
     - 0
     - 15.9
     - 18.6
     - 3.0
     - 0.086
     - 2.90
   * - ff_hot
     - 0
     - 27.9
     - 22.6
     - 6.3
     - 0.088
     - 2.74

At tt and ff_hot the figure still misses 25 %. The rebound there is the beat
of about 6 mV that a 4 us window leaves of about 0.1 V of skipping ripple,
and the dip of 20 to 23 mV is mostly the load regulation, so the figure reads
the skip beat (design review G4). With the step moved by 125, 250 and 375 ns
the figure at tt read 28.6, 25.5 and 33.6 %, with dips of 20.8 to 23.2 mV
and rebounds of 5.9 to 7.0 mV. The row stays on signoff/pending.

A run takes 10 to 12 % more accepted time points than before (9,473 against
8,486 at tt, 10,688 against 9,543 at ss_cold).

4. Attempt not kept
-------------------

The divider top now carries the four compensation pairs, about 8 pF, behind
the 1 um switch, so it follows a packet with a time constant near 150 ns
against about 40 ns before, and under load both halves fire as a pair at tt.
A 4 um switch brought single packets back in part and the ripple at tt to
0.094 V, but the loaded mean then settled in two steps as the pattern changed,
and the figure read 32.4 % (dip 23.5 mV, rebound 7.6 mV). The switch was left
at 1 um.
