Supply current by block and its cuts
====================================

The supply split bench (``supply_split``) is the drive run with the top
level's instances written out, each block on its own 0 V source from the
common supply node, and 0 V sources in the two Vmid loads and in the two
electrodes. Its total must equal the drive bench's figure at the same corner.

1. Baseline at tt
-----------------

The sequencer netlist built from the kit's extracted flip-flops
(SEQUENCER_FLOPS=kit) gave false restarts in the whole macro at tt: the drive run
printed ready_falls 3 and 53.4 uA, the split run ready_falls 4 and 64.9 uA.
In both the three count flip-flops of the sequencer cleared together within
one time step just before a clk edge (18.000 us in the drive run), with clk,
enable and power_down steady, so each figure includes a side pumped again
from 0 V. Every figure below was therefore taken with the sequencer's
flip-flops from the project's own netlists (cells/flip_flop.spice), which the
whole-macro benches now use again. With it the drive run gave 42.93 uA
and ready_falls 0, and the split run 42.97 uA, so the split is faithful to
0.1 %.

The table gives each block's average current from VDD over the measured
period (22 to 122 us) at tt.

.. list-table::
   :header-rows: 1

   * - block
     - uA from VDD
     - share
   * - clock_driver
     - 29.92
     - 69.6 %
   * - mid_pump
     - 8.96
     - 20.8 %
   * - reference
     - 2.27
     - 5.3 %
   * - mid_regulator
     - 1.43
     - 3.3 %
   * - sequencer
     - 0.28
     - 0.7 %
   * - hv_core
     - 0.11
     - 0.3 %
   * - total
     - 42.97
     - 100 %

The clock driver and the mid pump carry every microamp that Vmid delivers,
so the table is read together with the Vmid loads. hv_core drew 8.57 uA from
Vmid and the regulator's divider 0.37 uA, and the electrodes took 1.57 uA
(12 x 1.57 = 18.9 uA at the pumps' ideal current gain). The clock driver and
the mid pump together drew 38.9 uA, 4.35 times the 8.94 uA delivered to Vmid.

Windowed averages of the same run show where hv_core's share goes. Once an
output has settled (the last 30 us of each half-period, the output rising by
under 0.05 V) the running side still draws 3.9 to 4.2 uA from Vmid, and the
clock driver and mid pump then draw 20 uA from VDD. That is the plate strays'
share (1 - alpha) C2 Vmid a cycle and the level shifters' own current at
2 MHz, and it is spent on an output that no longer moves.

The same split at tt on the tree of commit 60ebe76 (flip-flops with weak
keepers and a local clock pair, the buffered skip-latch input, the supply-loss
discharge; ``signoff sim signoff/gaylift_pump.toml supply_split --corner
tt``, whose state count read 0 stray changes and 0 missing plate cycles)
totalled 41.72 uA against the drive bench's 41.63 uA: clock_driver 28.90,
mid_pump 8.63, reference 2.27, mid_regulator 1.40, sequencer 0.41 and hv_core
0.11 uA. hv_core drew 8.27 uA from Vmid and the divider 0.37 uA, the
electrodes took 1.42 uA, and the clock driver and mid pump together drew
4.34 times what Vmid delivered. No cut was made between the two trees; the
causes of the 1.25 uA difference were not traced.

2. Attempts
-----------

Attempt 1, not kept yet: high pump stopped once its output has settled.
   The clock driver counts 64 phase-1 ends from each start of a side and
   then holds that side's phase lines low, taken at the end of phase 2 so
   that the last cycle ends whole. The feed line stays high, so node 1 stays
   clamped. The count is cleared for half a cycle from each rise of running,
   which a flip-flop on phase 2's end detects, so a drive edge at any point
   of the clock clears it whole. Results:

   * tt, split bench: 36.44 uA (42.97 before), clock driver 25.06 uA, mid
     pump 7.34 uA, hv_core's Vmid load 7.10 uA; ready_falls 0.
   * tt, outputs: voh_min_v 7.386 V (7.444 V before), because the slow
     creep of the last 18 us of a half-period (about 0.05 V) is no longer
     pumped. Reset fall of outn in the whole macro 0.178 us (0.192 us).
   * ss_cold, drive bench: voh_min_v 7.122 V, t_over_tau 30.3, wake_us
     15.0 us, vmid_max_v 3.040 V, cascode_margin_v 1.56 V, ready_falls 0.
     Before the change: 7.127 V, 30.0, 14.9 us, 3.041 V, 1.56 V, 0, and
     37.20 uA against 37.49 uA with the change.
   * clockdrv bench: gap 28.7 ns at tt (27.3 before), first_phase_b 1,
     pulse_error_ns 1.96 at tt (1.50) and 2.54 at ss_cold (3.44 before, so
     skip_whole reads 0 at ss_cold with or without the change).
   * idle bench at ff_hot: 46.4 nA with the timer's always-on gates.

   The first version clocked the timer's three flip-flops from ck2_b, the
   node that also clocks the skip flip-flop, and pulse_error_ns rose to
   3.93 ns at tt. The timer now takes phase 2's end from its own inverter.

   At ss_cold neither side was stopped in the drive run. On the n side the
   run-capture flip-flop running_n fell within one 6.6 ns step at a phase-2
   edge at 39.81 us, with clk, run_n and clock_enable steady, and rose again
   at the next capture, so the count began again (a numerical flip of the
   kind in the note on the kit flip-flop's state). The clockdrv bench run to
   48 us at ss_cold with the count's nodes saved shows the second cause: the
   ripple count loses steps. Bit 3 toggled at 11.86, 15.86 and 23.36 us
   (19.86 us missing) and bit 5 rose at 35.4 us instead of 24.1 us, and bit
   0 toggled twice at one edge. Each stage is clocked by the previous
   stage's inverted output, the same inv_1 node that is its data input, and
   at ss_cold that slow edge leaves the master open while the stage's own
   output turns, so the count is not dependable. A missed stop only leaves
   the side pumping as before, but a step gained would stop it early.

   The change is therefore not in the tree. It stays in the history (commit
   9575d04) for the next attempt, which needs a count whose stages take a
   buffered clock apart from their data, or a synchronous count, and then
   the drive bench at every corner, the modes bench and the 16 samples.

Attempt 2, not kept: reference at half current.
   Every resistor of the bandgap core doubled in length (0.2 uA a branch),
   the start-up's sense device doubled in width to keep its threshold.
   Block benches at tt: startup settle 3.29 us (2.41 before), phase margin
   84.9 deg (85.8), midloop overshoot 6.7 % (0 %). vref fell from 1.1856 to
   1.1664 V, because each Vbe is 18 mV lower at half the current, and Vmid
   with it from 3.021 to 2.969 V, which would cost about 0.15 V of output
   level at every corner. The saving expected is 1.1 uA in the reference and
   about 0.4 uA in the regulator, whose bias is mirrored from the
   reference. It needs R2 lengthened by about 2 % to restore vref, which was
   not simulated in the whole macro.
