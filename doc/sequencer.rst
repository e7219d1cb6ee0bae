======================
gaylift_pump sequencer
======================

1. Operation
============

The sequencer sets the mode of the macro from power_down and hiz and steers
the two sides from drive. The analog enables come straight from the
power_down port (clock_enable and reference_enable are its inverse, precharge
is a buffered copy), so a power-down takes effect without the clock, and every
output that stops the pumps is combinational from power_down.

Two synchronisers bring the mode inputs onto the clock. The power_down pair is
set asynchronously while power_down is high, so an entry is seen at once and a
release passes two stages. The hiz pair is cleared asynchronously while hiz is
low, so an exit is seen at once and an entry passes two stages. drive has no
synchroniser, because it only steers outputs that are combinational.

A 3-bit count restarts whenever a first stage differs from its second stage
and saturates at 7 (done). The release flag records a completed
high-impedance entry. It is cleared asynchronously by hiz low, set at the edge
after the count is done with the hiz synchroniser high, and never touched by
power_down. Both resets are high while the flag is low, except for the side
that runs. A side runs while power_down and the second power_down stage are
low, the count is done and the second hiz stage is low.

The outputs follow from this state as given below.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - clock_enable, reference_enable
     - not power_down
   * - precharge
     - power_down
   * - ready
     - not power_down, power_down synchroniser released, count done
   * - run_p, run_n
     - ready and hiz synchroniser low, and drive (run_p) or not drive (run_n)
   * - reset_p, reset_n
     - release flag low and the side not running

2. Ports
========

The ports are listed in the table below. The SPICE subcircuit puts vdd and vss
first.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 2 MHz clock, may run in power-down
   * - power_down
     - input
     - asynchronous, high stops the macro, high while vdd ramps
   * - hiz
     - input
     - high releases both outputs after the entry reset, low while vdd ramps
   * - drive
     - input
     - high runs the p side and resets the n side, low the reverse
   * - clock_enable, reference_enable
     - output
     - enables of the clock driver and of the reference and regulator
   * - precharge
     - output
     - closes the Vmid precharge switch
   * - run_p, run_n
     - output
     - high pump of each side runs
   * - reset_p, reset_n
     - output
     - output reset switch of each side closed
   * - ready
     - output
     - wake-up finished

3. Modes
========

The settled outputs of each mode are given in the table below. In power-down
with hiz high the resets depend on how the mode was reached: they are low once
a high-impedance entry has completed, and high while it has not.

.. list-table::
   :header-rows: 1

   * - power_down
     - hiz
     - Enables, precharge
     - run_p, run_n
     - reset_p, reset_n
     - ready
   * - 1
     - 0
     - 0, 1
     - 0, 0
     - 1, 1
     - 0
   * - 1
     - 1
     - 0, 1
     - 0, 0
     - 0, 0 once released
     - 0
   * - 0
     - 0
     - 1, 0
     - drive, not drive
     - not drive, drive
     - 1
   * - 0
     - 1
     - 1, 0
     - 0, 0
     - 0, 0 once released
     - 1

4. Sequences
============

The timing of every mode change is given in the table below. Edges are rising
edges of clk counted from the first one after the input change, which is
edge 1. The entry reset lasts exactly 8 cycles (4 us at 2 MHz) from the edge at
which the hiz synchroniser rises.

.. list-table::
   :header-rows: 1

   * - Change
     - Response
   * - vdd ramp, power_down high, hiz low
     - outputs defined from the start with or without clk: resets high, runs low, ready low, enables off
   * - hiz rises, driving
     - pumps stop and both resets rise at edge 2, outputs released at edge 10
   * - hiz rises in power-down
     - outputs released at edge 10 (edge 9 if hiz rises while clk is high), then the internal clock stops
   * - hiz rises, then power_down within the count
     - the count runs on, outputs released at edge 10
   * - power_down rises, driving
     - at once and without clk: runs low, resets high, enables off, precharge on
   * - power_down rises or falls, outputs released
     - outputs stay released, no reset pulse
   * - power_down falls
     - ready rises at edge 9, and the outputs then follow drive
   * - hiz falls
     - release flag cleared at once, so the side not running is reset at once; an awake sequencer runs the other side at once

If clk is stopped in power-down, a pending entry waits and the outputs stay
reset. If hiz is high while vdd ramps, the release flag powers up either way:
a low flag lets the count run and release the outputs once clk runs, and a
high flag closes the clock gate with the outputs released.

5. Clock gate
=============

The flip-flops are clocked by clk AND (not power_down OR (hiz XOR released)).
In settled power-down hiz equals the flag, so nothing toggles but the gate's
clk input, while a hiz rise in power-down opens the gate for the entry count.
The count is cleared asynchronously whenever the gate is closed, by the same
enable function. In the synthesised netlist the gate is one a21boi cell and the
clear comes from a separate nand2 on the same inputs, so the two differ by about
one gate delay.

The enable changes asynchronously, so the gate can pass a runt pulse. Every
case was worked through:

* Closing (power_down rises with hiz equal to the flag, or hiz falls in
  power-down): the power_down pair is set, the count is cleared, and the hiz
  pair and the flag are either cleared by hiz low or at 1 with D equal to Q.
* Closing as the flag is set: the gate falls one clock-to-Q delay after the
  edge that set the flag, which is the only flip-flop whose D differed from Q.
* Opening (power_down falls, or hiz rises in power-down): the first stage that
  sees the change is a synchroniser, the second stages and the flag have D
  equal to Q, and the count leaves its clear. The count may take one step on
  the runt, but the synchroniser change that follows restarts it within two
  edges, long before done is read.
* hiz falls with the flag set: hiz XOR released opens for the flag's clear
  delay, while every flip-flop but the power_down pair is being cleared.

A runt that clocks the first stage makes the release come one edge early, as
seen at transistor level (section 7), with the entry reset still 8 cycles from
the hiz synchroniser.

6. Implementation
=================

rtl/sequencer.sv is synthesised by scripts/synth_sequencer.ys with Yosys to
sky130_fd_sc_hd cells. The last build gave the cell counts below (stat), within
the plan's 8 flip-flops and 25 gates. Two buffers drive precharge and
reference_enable, because the SPICE subcircuit cannot join a port to an input
or to another port. scripts/netlist_to_spice.py writes the gate netlist as the
subcircuit that the macro benches simulate.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
   * - flip-flops (6 dfrtp_1, 2 dfstp_1)
     - 8
   * - logic gates
     - 23
   * - port buffers (buf_1)
     - 2

7. Verification
===============

The logic is checked in Icarus Verilog, the RTL and the gate netlist side by
side (the kit's functional cell models with a 1 ns flip-flop delay). The
testbench compares every output of both with a cycle model before every clock
edge and 2 ns after every input change, runs the sequences of section 4 with
their edge counts, and then 3000 random mode changes (power_down, hiz, both
together, inside and outside the count, clk stopped and restarted) with drive
toggled at random offsets, all from a fixed seed. power_down and hiz change
only while clk is low and at least 3 ns from an edge, because a change that
opens the gate while clk is high gives the runt pulse of section 5, which
zero-delay simulation resolves by event order. The reset test starts with
every flip-flop and input unknown, holds power_down high and hiz low with clk
stopped low, running, stopped high and running again, then wakes and drives.
The planted fault entry_reset_skipped drops the hiz synchroniser from the
count restart.

The sequencer_idle deck runs the transistor netlist alone in power-down with
clk running, raises hiz, and reads the supply current before and after the
release. It sets chgtol = 1e-16 and a 1 ns step cap, because the flip-flops
otherwise race at the edges in ngspice.

The results of the runs made are given in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Corner
     - Value
   * - logic_bench
     - failures (49,755 comparisons each of RTL and gates)
     - none
     - 0
   * - logic_reset
     - unknown_outputs (RTL and gates)
     - none
     - 0
   * - sequencer_idle
     - idle_na, released_na
     - tt
     - 4.9, 4.9
   * - sequencer_idle
     - idle_na, released_na
     - ss_cold
     - 4.5, 4.5
   * - sequencer_idle
     - idle_na, released_na
     - ff_cold
     - 5.7, 5.7
   * - sequencer_idle
     - idle_na, released_na
     - ff_hot
     - 9.3, 9.3
   * - sequencer_idle
     - release_cycles after hiz, every corner
     - all four
     - 8.8

In every sequencer_idle run the internal clock stayed below 0.03 V in both
windows, and reset_p was high before the release and low after it. The run
with hiz rising while clk is high shows the early release of section 5.
