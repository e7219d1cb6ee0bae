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
plan against its budgets gave C1.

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
     - Idle current averaged from 0.8 to 1.0 ms, Vmid - VDD printed at 0.8 ms.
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

3. Status
=========

Status of each covering run is kept in the README's results table and in
signoff/pending, which lists every row still missed with its best figure.
