=============================
gaylift_pump design review
=============================

1. Method
=========

The plan was read by reviewers who had only the specification, the plan, the
locked limits and the reference paper, and who worked concrete cases through it
at the worst corner. Every case below changed the plan or the circuit, or is
carried as an open item. No limit was eased. The first round gave R1 to R11, a
second reading of the revised plan gave S1 to S5, and a later reading of the
plan against its budgets gave C1. The first circuit was then read as built,
which gave F0 to F11, and the plan changed after it was read once more, which
gave G1 to G5. The macro that met its specification was then read as built,
its core layout and extraction included, which gave H1 to H8, and the plan
changed after that was read once more, which gave J1 to J5.

2. Findings
===========

The table gives each failing case, its severity, the fix and the bench or run
that covers it. Whether a covering run has met its row is not claimed here;
section 3 says where that is kept.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Vmid collapses on each rising edge at ss_cold (one edge draws 300 to
       420 pC, a 50 pF reservoir and a 40 kOhm mid pump let Vmid fall to
       1.7 to 2.1 V, T/tau 8 to 13.8).
     - blocking
     - Vmid regulated to 3.3 V, mid pump N1 = 3 with native diodes and
       100 pF stages, 200 pF reservoir.
     - drive bench at ss_cold (vmid_min_v, t_over_tau)
   * - R2
     - On/off regulation of each output quantises the level by 2 to 11 %,
       breaks the 2 % side match and overshoots 9.5 V at ff.
     - blocking
     - No per-side regulation; both high pumps settle from the shared,
       reference-set Vmid.
     - side_match row with 16 samples, output_high_max at ff_cold and ff_hot
   * - R3
     - Top high-pump capacitor carries 5.2 to 6.6 V against the MIM's 5.0 V.
     - serious
     - Top stage is two equal MIMs in series.
     - modes bench cap_stress_v, every corner
   * - R4
     - Reset cascode gate on the loaded Vmid sees 5.4 to 5.9 V gate-drain at ff.
     - blocking
     - Cascode gate on its own held node vcas.
     - modes bench gate_stress_v at ff_cold and ff_hot
   * - R5
     - Power-down from active high-impedance mode leaves a pumped output
       floating while Vmid, the cascode gate, falls to VDD.
     - blocking
     - Every entry into high-impedance mode or power-down resets both outputs
       first; vcas is held.
     - modes bench, stress over the whole run
   * - R6
     - Leaving high-impedance mode against a stale divider tap runs the
       output to 13.6 V.
     - blocking
     - Output dividers and comparators removed with R2; leaving
       high-impedance mode starts each side from reset.
     - modes bench, voh and stress
   * - R7
     - The idle window caught power-on charging (86 to 370 nA at ff_hot).
     - serious
     - Idle current averaged from 0.8 to 0.9 ms with clk running and from
       0.91 to 0.95 ms with it stopped, and given in the datasheet as the
       settled current. Vmid - VDD printed at 0.8 ms.
     - idle bench at ff_hot (supply_na and early_na agree)
   * - R8
     - Complementary level-shifter outputs drive high-pump nodes to -2 to -4 V.
     - serious
     - One level shifter per phase line; every plate low when its side is
       reset, high-impedance or off.
     - node_min_v of the hv_core bench and the drive bench at ff
   * - R9
     - Power-down budget short by 30 nA and missing two comparators and the
       running clock.
     - minor to serious
     - Budget with clk running; plain AND gate at the clk input; reference
       and regulator off.
     - idle bench at ff_hot with clk running
   * - R10
     - Reset discharges about 15 pF, not 10; a preset-output bench flatters
       the fall.
     - minor
     - Reset stack sized for 15 pF at ss_cold; the reset bench starts from a
       pumped chain.
     - reset bench at ss_cold
   * - R11
     - Junction diodes in the mid pump reach at most 2.94 V at ss_cold.
     - serious
     - Native 5 V NMOS diodes in the mid pump.
     - midpump bench and drive bench vmid_min_v at ss_cold
   * - S1
     - A diode copy of Vmid leaves the cascode 5.1 to 5.5 V gate-drain at
       ff_hot.
     - serious
     - vcas charged from high-pump node 1 and from VDD, clamped near
       Vmid + 1 V.
     - cascode_margin_v of the hv_core bench, modes gate_stress_v
   * - S2
     - With the amplifier saturated at wake-up Vmid peaks near 3.8 V.
     - serious
     - Soft-started Vmid target and a clocked limit comparator above 3.45 V.
     - vmid_max_v of the drive and modes benches at ff
   * - S3
     - A restart that begins with phase a pulls high-pump node 1 to -0.5 to
       -0.7 V.
     - serious
     - run enters a side's phase lines only while its phase b is high.
     - clockdrv bench first_phase_b; node_min_v; drive-edge offset sweep
       (outside CI)
   * - S4
     - The native diodes' body effect raises vdrive, so a 3 % bottom-plate
       parasitic costs 22 to 24 uA.
     - serious
     - Bottom-plate parasitic at most 1.5 % of the stage capacitance.
     - midpump bench (bottom_plate_pct, supply split), drive supply_ua at tt
   * - S5
     - Power-down budget missed the pass device and the always-on gates.
     - minor
     - 5 V PMOS pass device; every always-on part in the budget.
     - idle bench at ff_hot
   * - C1
     - Each high-pump plate buffer draws (1 - alpha) C2 Vmid a cycle even
       with the output settled: 2.6 uA from Vmid a plate at alpha 0.9, up to
       32 uA from VDD, which the current budget did not hold.
     - serious
     - Stray capacitance on each high-pump node held near 0.1 pF, and the
       well capacitance (p-well to deep n-well, deep n-well to substrate)
       in the schematic from the first cut.
     - drive bench supply_ua at tt; hv_core bench vmid_ua

   * - F0
     - With power_down and hiz steady the sequencer dropped ready and entered
       a false power-down in the whole macro, because the kit flip-flops'
       storage nodes hold less charge than the step control watches.
     - blocking
     - Whole-macro benches run with trtol = 3; the clock driver and
       regulator use their own flip-flops with wire load on each storage
       node. chgtol alone did not hold the count (doc/failures).
     - drive and modes benches print ready_falls at every corner and sample
   * - F1
     - The linear Vmid loop let Vmid sag 0.3 to 0.45 V at each edge, failed
       the slow corner's range and leaked 639 nA in power-down.
     - blocking
     - Vmid regulated to 3.0 V by pulse skipping: divider with MIM
       compensation, preamplifier, latch that drops whole mid-pump cycles.
     - drive bench (vmid_min_v, vmid_ripple_v, voh, supply_ua), midloop, idle
   * - F2
     - The soft-start follower propped vref up while the core sat at zero
       current, so the start-up let go and Vmid ran away.
     - blocking
     - Soft start removed; the start-up judges the core by its mirrored
       current; skip is high while vref is low.
     - startup bench with a 1 us power-down restart; modes bench 1 us pulse
   * - F3
     - Power-down needed the clock: clocked flip-flops without reset left the
       reference and regulator on at power-up.
     - serious
     - Analog enables taken from power_down; every flip-flop set or cleared
       asynchronously; the count cleared while the clock gate is closed.
     - idle bench (stopped_na, clock_low_na), logic_reset in Icarus
   * - F4
     - The 63.2 % crossing hid a slow tail of the rising edge.
     - serious
     - tau is the area between the settled level and the output over the
       half-period, over the settled level; the crossing is printed beside it.
     - drive.t_over_tau at every corner
   * - F5
     - power_down edges with hiz settled high reset an electrode held at 6 V.
     - serious
     - No entry reset while hiz stays settled high: the release flag is never
       touched by power_down.
     - modes bench held_min_v across the power_down edges; logic_bench
   * - F6
     - The series capacitors' middle node had no DC level in silicon.
     - serious
     - The middle node is returned to ground at every reset of its side by a
       small stacked NMOS switch, with a second one holding node 2.
     - modes and hvcore benches started 1 V off the split (cap_stress_v,
       cap_max_v)
   * - F7
     - High-pump node 1 went to -0.54 to -0.72 V after every restart.
     - serious
     - Input diode fed from a per-side feed line at Vmid while the side runs.
     - node_min_v of the drive and hvcore benches
   * - F8
     - The drive bench sat at its time limit and CI took 66 minutes.
     - serious
     - No print step caps the time step, and the benches run with
       trapezoidal integration; each run's CPU time is printed in the CI log.
       The 6 CPU-minute budget is met by a run alone and not with eight side
       by side (signoff/pending).
     - CPU time table of the CI log
   * - F9
     - Mid-pump plate drivers on a bare VDD leaked over 1.3 uA in power-down.
     - serious
     - hvt PMOS header on the drivers' rail, off in power-down, with a
       hold-low device on every node behind it.
     - idle bench at ff_hot (supply_na, stopped_na)
   * - F10
     - The entry reset lasted 5 cycles, not 8.
     - minor
     - 3-bit count of 8 cycles.
     - logic_bench
   * - F11
     - The level shifters' pull-down ratio was about 3 to 1, not the 10 to 1
       their comment gave.
     - minor
     - Pull-downs sized for at least 3 to 1 at ss_cold with Vmid 3.3 V (about
       6 to 1 in hv_core, 19 to 1 in the precharge shifter).
     - clockdrv and hvcore benches at ss_cold
   * - G1
     - A resistive bleed on the series pair would cost about 20 uA.
     - serious
     - Stacked NMOS reset switch instead of a bleed.
     - drive.supply_ua at tt; modes cap_stress_v
   * - G2
     - A 3.3 V set point left 0.3 V of margin at the fast corner maximum.
     - serious
     - Set point 3.0 V.
     - drive.voh_max_v at ff_cold and ff_hot, voh_min_v at ss_cold
   * - G3
     - An uncompensated divider lets several full-strength cycles through
       after a short power-down.
     - serious
     - MIM capacitors across the divider in its tap ratio (8.4 pF).
     - modes vmid_restart_max_v; midloop vmid_max_v
   * - G4
     - The load-step figure would read skipping ripple as rebound.
     - serious
     - Overshoot read from Vmid averaged over a sliding 4 us window, the dip
       counted from the level before the step, the ripple printed beside it.
       The comparator's loads are lvt, so it keeps its gain at ss_cold, and
       the mid pump is two interleaved halves, each skipped on its own
       decision, so that a 4 us window holds several packets.
     - midloop at every corner
   * - G5
     - power_down touching the release flag either pulls a held electrode
       down or releases a pumped output.
     - serious
     - power_down never touches the flag; hiz low clears it; only a
       completed entry count sets it.
     - modes bench (hiz then power_down within the count), logic_bench,
       logic_reset
   * - H1
     - Each junction diode's deep n-well sat on its cathode, so the p-well to
       deep n-well junction, the emitter of an unmodelled vertical PNP,
       carried 15 to 56 % of every forward packet above 27 C.
     - blocking
     - Every deep n-well tied to its diode's anode in the layout script.
     - hv_core DRC and LVS, every extracted row at every corner
   * - H2
     - The extraction counted each MIM's plate-to-plate capacitance twice
       (the metal4 over metal3 term, 340 fF on a 63 x 63 um MIM, 4.3 % of a
       stage).
     - serious
     - The simulated copy drops area x 84.03 aF/um2 between each MIM's
       plates, with tests.
     - tests/test_junction_netlist.py, every extracted row
   * - H3
     - The deep n-well capacitances were 2.6 times below the kit's, and two
       notes disagreed.
     - minor
     - The kit's deep n-well to substrate capacitance (35.8 fF a well) on
       each anode in the simulated copy; notes corrected.
     - hvcore bench, capacitance per pump node listed in section 3
   * - H4
     - The whole-macro runs simulated the project's own flip-flops in place
       of the kit's dfrtp_1 and dfstp_1 that are built.
     - serious
     - Open. The kit's cells from Magic's extraction of their layouts can
       be simulated (SEQUENCER_FLOPS=kit), but hold their state only with a
       step control that CI cannot afford (H5), so the whole-macro benches
       keep the own flip-flops, whose 20 fF are MIMs and whose loops close
       through weak keepers.
     - drive and modes ready_falls, idle at ff_hot; signoff/pending
   * - H5
     - The clock driver's run-capture flip-flop flipped with its inputs
       steady and the high pump dropped whole cycles in 10 of 20 drive runs.
     - serious
     - Every whole-macro bench counts stray flip-flop and latch changes and
       missing plate cycles as rows. The flips were a second solution of
       the trapezoidal step, which a storage loop could land in when a
       step of a few nanoseconds met an edge elsewhere; each flip-flop loop
       now closes through a weak keeper that cannot swing its storage
       nodes within the benches' 20 ns step bound, both latches of a
       flip-flop take their gates from a local clock pair, and the skip
       latches take the comparator's decision through a buffer
       (doc/failures/latch_flips_step_control.rst,
       own_flip_flop_falling_edge.rst, skip_latch_kickback.rst).
     - rows drive_state_held, drive_plate_cycles, modes_state_held,
       modes_plate_cycles, idle_state_held, hiz_state_held,
       model_state_held, model_plate_cycles, supply_loss_state_held
   * - H6
     - Losing VDD with an output pumped high takes the reset cascode's
       gate-drain voltage to 6.6 V.
     - serious
     - Supply-loss bench with its figures in the settled state; the
       datasheet's rule (power_down before VDD falls below 1.5 V, at most
       5.0 V held while VDD is absent). A detector NMOS with its gate on
       VDD releases a discharge switch beside each lower reset switch once
       VDD is gone, drawn in the core.
     - supply_loss bench at tt and ff_hot
   * - H7
     - The CI run did not fit a 2-core machine (266 CPU minutes, 138
       minutes on 2 cores).
     - serious
     - Shorter drive, modes and idle runs; each bench's CPU time, the total
       and the 2-core projection printed in the CI log.
     - CI log
   * - H8
     - The locked corners' passives favoured the pump.
     - minor
     - The lock takes capacitors low at ss_cold and high at ff_cold and
       ff_hot; the crossings add ss at 85 C and 1.62 V.
     - every row; make crossings
   * - J1
     - The CPU budget could not reach 180 CPU minutes with the level rows,
       the supply-loss bench and a step control that holds latches.
     - blocking
     - An allowance per bench; the levels checked in CI by short block
       benches; the supply-loss bench at tt and ff_hot only.
     - CI log
   * - J2
     - A divider whose every unit carries its share of the compensation is
       either uncompensated or 3.2 nF.
     - serious
     - One MIM pair a tap, in that tap's ratio.
     - trip rows at every level and corner
   * - J3
     - The supply-loss rule sat at the gate rating, and the bench would have
       read an unsettled state.
     - serious
     - Figures read in the settled state; rule of at most 5.0 V held from
       outside while VDD is absent.
     - supply_loss bench, settled figures
   * - J4
     - Level 11 breaks the 3.3 V ceiling and puts an unselected tap above a
       1.62 V well.
     - minor
     - Ceiling at the set point plus 0.3 V; the highest tap's switch in its
       own well; shifters checked with Vmid at 3.5 V.
     - hv_core at 3.5 V rows at ff_cold and ff_hot
   * - J5
     - The drawing plan gave the macro a second configuration of kind
       analog under the models configuration's name, and a 3 x 3 array for
       ten PNPs.
     - minor
     - The assembled macro gets its own configuration; a 3 x 4 PNP array.
     - drawn blocks' configurations (not built yet)

3. Status
=========

Status of each covering run is kept in the README's results table and in
signoff/pending, which lists every row still missed with its best figure. For
F0 to G5 the CI run of commit 898f3e4 (2026-12-23, schematic) showed the
following, with later runs named where they are cited. The CI run of commit
0345bfe, on the extracted core, met every row of the specification and
printed drive.ready_falls and modes.ready_falls 0 at every corner and sample,
now rows of their own.

* F0: drive.ready_falls was 0 at every corner and in all 16 samples. The
  modes bench counted 2 falls at every corner, both in the supply ramp, which
  the bench has since left out of its count (0 at tt on commit b4db703).
* F1, F9, G2: Vmid stayed within 2.82 to 3.13 V on the drive bench, its
  ripple was at most 0.18 V (ff_hot), the outputs settled at 7.25 to 7.86 V,
  the supply was 36.3 uA at tt and the power-down current 36.9 nA at ff_hot.
* F2, G3: after the 1 us power-down pulse vref came back within 0.005 % and
  Vmid stayed at or below 3.13 V at every corner.
* F3: idle.stopped_na was 23.3 nA and idle.clock_low_na 27.5 nA at ff_hot;
  logic_reset found no unknown output.
* F4: t_over_tau from the area deficit was 25.6 at worst (ff_cold).
* F5, G5: the electrode held at 6 V did not move across the power_down edges
  (held_min_v 6.00 V at every corner), and after hiz followed by power_down
  within the count the output was at 0 V when released.
* F6, G1: with the middle nodes started 1 V off their split, cap_stress_v was
  at most 4.19 V (ff_hot).
* F7, S3: node_min_v was -0.017 V at worst on the drive bench and -0.043 V on
  the hvcore bench (run once at four corners outside CI), and -0.017 V at
  worst over 8 drive-edge offsets at ss_cold and ff_hot (doc/crossings.rst).
* F8: the drive bench took 11.5 to 13.5 CPU minutes and the run 337, over the
  budgets of 6 and 200 (signoff/pending). In the CI run of commit 0345bfe
  (extracted core, trapezoidal integration, the hvcore bench run once) a drive
  run took 6.8 to 11.6 CPU minutes (7.8 at tt), the modes bench up to 13.4,
  and the whole run 245.6 CPU minutes in 2302 s on 8 cores; the profile and
  the attempts are in doc/failures/drive_cpu_time.rst.
* F10: logic_bench found no mismatch with the model, which counts 8 cycles.
* F11: the clockdrv and hvcore benches were run at ss_cold outside CI.
* G4: midloop.overshoot_pct met at tt, ff_cold and ff_hot, and read 38.7 %
  at ss_cold. With the lvt comparator loads and the interleaved halves it
  read 0 to 4.7 % at the four corners (signoff sim, schematic, outside CI),
  and 0 to 7.0 % with the load step moved over four offsets
  (doc/failures/overshoot_reads_skip_beat.rst).

For H1 to H8 and J1 to J5, the runs named below showed the following.

* H1: the deep n-well ring of every junction is contacted on the anode's
  wire; hv_core's DRC found no error and its LVS matched (signoff run
  signoff/hv_core.toml on commit 78b423d).
* H2: after the correction the plate-to-plate coupling left beside each
  stage MIM was 5.4 fF (cap1), 9.8 fF (cap2a) and 8.5 fF (cap2b), 0.11 to
  0.13 % of its value, and 63.2 fF beside the vcas hold, which is its
  wiring to ground (signoff run signoff/hv_core.toml on commit 78b423d).
  The hvcore bench's level fell by 27 to 40 mV and its edge ratio by 0.5 to
  0.7 at the four corners.
* H3: the capacitance to ground of the p side's pump nodes in the simulated
  extraction, against the old one, was 81.5 fF against 23.7 fF on node 1
  (two wells, the kit's 71.5 fF for them against Magic's 26.9 fF), 49.1 fF
  against 26.8 fF on node 2 (one well), 73.0 fF on the middle node, 8.9 fF
  against 22.1 fF on the output and 63.2 fF against 183.8 fF on vcas, whose
  wells moved to the anodes and whose hold lost its overlap term. The
  kit's corner multipliers of the well capacitance are not applied.
* H4, H5: with the kit's extracted flip-flops and the default charge
  tolerance the drive run at tt restarted a side three times (ready fell at
  18.0, 89.5 and 103.0 us); with chgtol = 1e-16 it counted no stray change
  and no missing cycle at 277,006 Newton iterations against 173,973. With the
  project's flip-flops, now with weak keepers and a local clock pair, a 20 ns
  step bound and the buffered skip-latch input, the CI run of commit 555f75b
  printed ready_falls 0, no missing plate cycle and no stray change in all
  20 drive runs, 4 modes runs and 4 model macro runs and in the idle,
  high-impedance and supply-loss runs. The count takes the sequencer's
  count_0, released by power_down within a few nanoseconds of the first
  gated clock edge after a wake-up and settling up to 35 ns late, as a
  recovery race with a cause; signoff/pending keeps that race as a design
  item. The kit's cells in the macro runs stay open (H4).
* H6, J3: on the supply-loss bench (signoff sim on the tree of commit
  756e9a8, extracted core), VDD lost without power_down took the reset
  cascode's gate-drain voltage to 6.61 V at tt and 6.84 V at ff_hot; with
  power_down raised at 1.5 V it stayed at 4.35 and 4.63 V. In the settled
  state with 5.0 V held from outside it read 4.82 and 5.00 V, and 6.0 and
  5.76 V with 6 V held, which is outside the datasheet's rule and is printed
  as a stretch row. With the discharge drawn, the case without power_down
  reads 4.37 V at tt and 4.65 V at ff_hot (signoff sim on the tree of commit
  0cb4e5a, extracted core), and hv_core's DRC and LVS stayed clean (signoff
  run signoff/hv_core.toml).
* H7, J1: the drive run is 122 us long, the modes run 126 us and the idle
  run 0.95 ms, the clock source ramps in 10 ns, and the CI log prints each
  run's and each bench's CPU time, the total and the 2-core projection. The
  CI run of commit 555f75b took 18.1 to 34.5 CPU minutes a drive run, 5708 s
  on 8 cores and 619.3 CPU minutes, with a 2-core projection of 313.1
  minutes, far over the 180 CPU minutes and 100 minutes; open. Alone on the
  machine the drive run at tt took 12.3 CPU minutes, and damped trapezoidal
  integration and gear took more Newton iterations, not fewer
  (doc/failures/drive_cpu_time.rst).
* H8: every row was run at the new corners in the CI run of commit 756e9a8;
  section 2 of the README lists the figures.
* J2, J4: the comparator's trip was within 1.9 % of its set point at every
  level and corner (signoff sim, trips bench), and hv_core alone with Vmid at
  3.5 V reached 8.61 V at ff_cold and 9.00 V at ff_hot with at most 4.94 V
  of gate, 9.37 V of drain and 4.81 V of capacitor stress; with Vmid at
  3.5 V at ss_cold the shifters of hv_core and the precharge shifter still
  flipped. In the whole macro at every level and corner (make levels on the
  tree of commit 60ebe76, 16 drive runs, each with no stray flip-flop or
  latch change and no missing plate cycle) Vmid's highest value stayed within
  its set point plus 0.3 V at every level, 3.265 V at level 11 (ff_cold) at
  most, and the settled output ran from 5.39 V (level 00, ss_cold) to 8.13 V
  (level 11, ff_hot); doc/levels.rst gives the model beside each figure.
* J5: not built yet; the drawn blocks other than hv_core are later work.

4. Departures from the plan
===========================

The circuit differs from the plan in the following points, which the plan's
reviewers have not read.

* Mid pump. The plan's fallback for a missed ripple budget is a fine branch
  of one quarter and a coarse branch of three quarters. It was weighed and not
  built: the fine branch alone gives 18 uA at ss_cold and 31 uA at tt, less
  than the 35 uA load of the load-step bench, so the coarse branch would fire
  about once in 20 cycles and Vmid would saw between the two thresholds with a
  period near 10 us. The mid pump is instead two equal halves clocked half a
  period apart, each skipped on its own latched decision, so one packet moves
  Vmid by at most about 0.1 V and a 4 us window holds several packets
  (doc/failures/overshoot_reads_skip_beat.rst).
* Plates at a restart. The plan keeps every high-pump plate low while its
  side is reset so that no node is driven below ground at a restart. The
  high-pump nodes stay above -0.02 V, but plate a dips to about -0.43 V for
  2 ns on the first cycles after a restart, which the plan did not foresee
  (doc/failures/plate_below_ground_at_restart.rst, signoff/pending).
* Simulation budget. The drive bench and the whole CI run stay over the
  plan's 5.5 and 180 CPU minutes (doc/failures/drive_cpu_time.rst,
  signoff/pending).
* Sequencer in the whole-macro runs. The plan has the macro runs simulate
  the kit's flip-flops (H4). They simulate the project's own, because the
  step control that holds the kit's cells does not fit CI's time
  (doc/failures/latch_flips_step_control.rst, signoff/pending).
* Supply loss. The datasheet asks for power_down before VDD falls below
  1.5 V, and the drawn discharge also holds the case without it.
