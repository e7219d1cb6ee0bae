=====================================
gaylift_pump crossing and offset runs
=====================================

1. Crossings
============

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, with ``make crossings`` from the tree
of the commit that adds this record (schematic, nominal sample,
2026-12-23). The slow and cold crossing is the ss_cold corner itself (ss,
1.62 V, -40 C, resistors and capacitors high), which the CI run covers. The
other crossings are corners of crossings/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature, passives
   * - ff_hot_low_supply
     - ff, 1.62 V, 85 C, low
   * - ss_passives_low
     - ss, 1.62 V, -40 C, low
   * - ff_passives_high
     - ff, 1.98 V, 85 C, high

The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - reset.fall_us (at most 1)
     - 0.203
     - 0.208
     - 0.142
   * - startup.settle_us (at most 10)
     - 2.33
     - 2.49
     - 2.70
   * - refloop.phase_margin_deg (at least 45)
     - 85.3
     - 87.1
     - 86.1
   * - midloop.vmid_v, V
     - 3.017
     - 3.006 (3.055 before)
     - 3.055
   * - midloop.vmid_max_v, V
     - 3.075
     - 3.034 (3.087 before)
     - 3.147
   * - midloop.vmid_ripple_v, V
     - 0.168
     - 0.060 (0.207 before)
     - 0.190
   * - midloop.overshoot_pct (at most 25)
     - 19.5
     - 0 (25.6 before)
     - 0
   * - midloop.lift_us, us
     -
     - 9.76 (no value before)
     -
   * - midpump.vmid_v at 100 uA, V
     - 2.74
     - 2.38
     - 4.02
   * - midpump.bottom_plate_pct (at most 1.5)
     - 1.13
     - 1.13
     - 0.89
   * - clockdrv.gap_ns (at least 10)
     - 33.9
     - 61.0
     - 19.5
   * - clockdrv.first_phase_b and skip_whole
     - 1, 1
     - 1, 1
     - 1, 1
   * - hvcore.voh_p_v, voh_n_v, V
     - 7.713, 7.712
     - 7.172, 7.172
     - 7.742, 7.742
   * - hvcore.node_min_v, V
     - -0.031
     - -0.030
     - -0.032
   * - hvcore.cascode_margin_v, V
     - 1.30
     - 1.59
     - 1.30
   * - hvcore.cap_max_v (at most 5)
     - 4.12
     - 3.91
     - 4.13
   * - hvcore.t_over_tau (at least 14)
     - 31.1
     - 30.0
     - 34.6
   * - sequencer_idle.idle_na
     - 6.0
     - 4.4
     - 8.3
   * - sequencer_idle.release_cycles
     - 8.81
     - 8.81
     - 8.81

At ss_passives_low the midloop overshoot first read 25.6 %, just over its
limit, for the same reason as at ss_cold, and the lift after the 1 us
power-down did not reach 2.9 V within the 10 us left in the run, so the
bench's lift_us gave no value. After the comparator's loads became lvt and the
mid pump became two interleaved halves (doc/failures), midloop alone was run
again at this crossing with ``signoff sim crossings/crossings.toml midloop
--corner ss_passives_low --samples 0``, which gave the figures of that column
above, the earlier ones in parentheses: 0 % overshoot, 0.060 V of ripple and
a lift of 9.76 us. The other columns and benches are from the earlier run. The mid pump is weakest at
this crossing, and it held only 2.38 V at 100 uA on the midpump bench in the
earlier run.

The whole macro's drive bench was then run at each crossing with the drawn
core's extraction and the interleaved mid pump, with ``signoff sim
crossings/crossings.toml drive --corner CORNER --samples 0``. The runs at
ff_hot_low_supply and ff_passives_high used trtol = 14, and the run at
ss_passives_low the final options (trapezoidal integration, default trtol),
because trtol = 14 gave a false restart there (doc/failures). The figures are
given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - drive.voh_min_v (at least 6), V
     - 7.583
     - 7.109
     - 7.679
   * - drive.voh_max_v (at most 9.5), V
     - 7.604
     - 7.123
     - 7.731
   * - drive.t_over_tau (at least 14)
     - 29.4
     - 30.1
     - 29.5
   * - drive.wake_us (at most 50), us
     - 12.8
     - 13.9
     - 10.8
   * - drive.fundamental_v (at least 6.97), V
     - 9.42
     - 8.85
     - 9.56
   * - drive.supply_ua, uA
     - 54.4
     - 38.7
     - 70.5
   * - drive.ready_falls
     - 0
     - 0
     - 0

Every row of the drive bench is met at the three crossings. The supply
current is bound at the typical corner only, and reads 70.5 uA at
ff_passives_high.

2. Drive edge offsets
=====================

The drive and reset benches were run with their edge moved over 8 offsets
across one clock period (0 to 437.5 ns in steps of 62.5 ns) at ss_cold and
ff_hot, with ``make offsets`` (the offset is the parameter drive_delay or
reset_delay of the deck). The drive bench's windows stay where they are, so
its t_over_tau counts up to 0.44 us of the offset as edge time.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 8 offsets
     - ff_hot, 8 offsets
   * - reset.fall_us
     - 0.218 to 0.219
     - 0.135 to 0.136
   * - drive.voh_min_v, V
     - 7.247 to 7.251
     - 7.818 to 7.820
   * - drive.voh_max_v, V
     - 7.313 to 7.315
     - 7.865
   * - drive.side_mismatch_pct
     - 0.21 to 0.28
     - 0.38 to 0.45
   * - drive.t_over_tau
     - 25.7 to 29.5
     - 22.9 to 25.9
   * - drive.node_min_v, V
     - -0.008
     - -0.017 to -0.016
   * - drive.cascode_margin_v, V
     - 1.51
     - 1.14 to 1.15
   * - drive.ready_falls
     - 0
     - 0

Every offset met every row of the drive and reset benches, and no run showed a
fall of ready. The lowest high-pump node stayed within 17 mV of ground at
every offset, so a restart that lands anywhere in the clock period begins with
its feed line and phase b as intended. The drive runs took 11 to 13 CPU
minutes each.
