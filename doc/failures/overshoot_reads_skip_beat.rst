Load-step overshoot read from the skipping pattern
==================================================

Seen on the midloop bench: midloop.overshoot_pct came out between 0 and 102 %
over the four corners, and changed from 0 to 76 % at tt after a change that
did not touch the loop.

Cause. A pulse-skipping loop answers the 30 uA step within one cycle, so the
4 us mean of vmid does not dip below its new level at all. It falls from the
light-load mean to the heavy-load mean and then carries the slow beat of the
skip pattern, which a 4 us window does not remove. The figure therefore
divides one part of that beat by another. Two faults of the circuit made the
beat large.

1. At ss_cold the comparator's preamplifier had no gain. Its regular-threshold
   PMOS loads needed 1.14 V of Vsg there, which left the input pair 17 mV of
   drain headroom. On a 60 mV/us ramp of vmid the comparator tripped 110 mV
   below its set point and 90 mV above it, so the pump ran in bursts of five
   or six full cycles, the ripple was 0.21 V and the beat about 30 mV
   (comparator_headroom_ss_cold.rst).
2. At every corner one full-strength cycle moved vmid by 0.07 to 0.17 V, so
   under the 35 uA load a 4 us window held only one or two packets. Moving the
   step by a quarter cycle at a time changed the figure from 5 to 30 % at
   ff_cold, and the ripple at ff_hot was 0.20 to 0.21 V against its budget of
   0.2 V.

Attempts. (1) The dip below the final level gave 0 to 116 % between runs.
(2) The dip counted from the level before the step gave 38.7 % at ss_cold in
the CI run of commit 898f3e4 (0 % at tt and ff_hot, 6.5 % at ff_cold).
(3) The circuit was changed, and the figure's definition was left as it was.

* The comparator's loads and second stage are lvt. This alone gave 0 % at
  ss_cold at four step offsets, but 0 to 30 % at ff_cold and 11 to 18 % at
  ff_hot, with the ff_hot ripple still 0.17 to 0.21 V.
* The fine and coarse split of the plan was weighed and not built. A fine
  branch of one quarter gives 18 uA at ss_cold and 31 uA at tt, less than the
  35 uA load, so the coarse branch would fire about once in 20 cycles at tt
  and vmid would saw between the two thresholds with a period near 10 us,
  which is the slow beat itself.
* The mid pump is now two equal halves, the second clocked half a period
  after the first, each skipped on its own decision. A packet is half as
  large, and the full-strength current is unchanged. Each decision is held
  from the clk edge that ends the other half's pushing phase, so it has seen
  that half's packet. With decisions sampled on the clk edges the halves
  fired in bursts of three and gained nothing
  (interleaved_halves_in_flight_packet.rst).

Result. The load step was moved by 0, 125, 250 and 375 ns with the bench
otherwise unchanged (plain ngspice runs of the generated deck, schematic,
nominal sample). The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - overshoot_pct, four offsets
     - vmid_ripple_v, V
   * - ss_cold
     - 0
     - 0.071 to 0.072
   * - tt
     - 0 to 2.7
     - 0.098 to 0.099
   * - ff_cold
     - 0 to 6.9
     - 0.076 to 0.085
   * - ff_hot
     - 0 to 7.0
     - 0.089 to 0.094

``signoff sim signoff/gaylift_pump.toml midloop --corner C --samples 0`` gave
0 % at ss_cold, 0 % at tt, 4.7 % at ff_cold and 2.0 % at ff_hot, with ripples
of 0.071, 0.098, 0.077 and 0.094 V, and vmid at most 3.07 V, also in the lift
after the 1 us power-down.

Checks of the same tree (signoff sim, schematic, nominal sample, outside CI).
The whole-macro drive bench gave the figures below, the CI run of commit
898f3e4 in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - drive.vmid_min_v, V
     - 2.90 (2.84)
     - 2.88 (2.82)
     - 2.87 (2.82)
   * - drive.vmid_max_v, V
     - 3.05 (3.10)
     - 3.06 (3.10)
     - 3.04 (3.13)
   * - drive.vmid_ripple_v, V
     - 0.066 (0.13)
     - 0.037 (0.05)
     - 0.095 (0.18)
   * - drive.voh_min_v, V
     - 7.51
     - 7.19 (7.25)
     - 7.68
   * - drive.voh_max_v, V
     - 7.55
     - 7.23
     - 7.69 (7.87)
   * - drive.supply_ua, uA
     - 33.9 (36.3)
     - 32.2
     - 63.7
   * - drive.ready_falls
     - 0
     - 0
     - 0

At 100 uA the midpump bench held vmid at 3.27 V at tt and 2.63 V at ss_cold
(3.24 and 2.61 V before), so the pump's headroom is unchanged. The clockdrv
bench ran or dropped every cycle of both halves whole (skip_whole 1, gap
29.1 ns at tt and 61.3 ns at ss_cold). idle.supply_na at ff_hot was 38.3 nA
(36.9 nA in the CI run).

The drive bench at ff_hot took 751 s of CPU time against 606 s for the tree
before the change, both run side by side on the same machine, with 52,622
against 52,004 accepted time points, so the interleaved pump costs about 24 %
more CPU time for each time point. Its supply current there was 63.7 uA
against 57.2 uA. Both stay open (signoff/pending, drive_cpu_time).
